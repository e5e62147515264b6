// Two pads joined by a net of an escaped name with a dot, as flatten writes it
module pad_ring(in_a, out16);
  input in_a;
  wire in_a;
  output out16;
  wire out16;
  wire \core.a ;
  sg13g2_IOPadIn \pad.in_a  (
    .p2c(\core.a ),
    .pad(in_a)
  );
  sg13g2_IOPadOut16mA pad_out16 (
    .c2p(\core.a ),
    .pad(out16)
  );
endmodule
