// Ports without a cell
module pad_ring(in_a, out16);
  input in_a;
  wire in_a;
  output out16;
  wire out16;
endmodule
