// Output port driven by an assignment instead of a pad
module pad_ring(in_a, out16);
  input in_a;
  wire in_a;
  output out16;
  wire out16;
  wire _0_;
  sg13g2_IOPadIn pad_in_a (
    .p2c(_0_),
    .pad(in_a)
  );
  assign out16 = _0_;
endmodule
