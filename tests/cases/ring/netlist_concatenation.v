// Pin connected to a concatenation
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
  sg13g2_IOPadOut16mA pad_out16 (
    .c2p({_0_, in_a}),
    .pad(out16)
  );
endmodule
