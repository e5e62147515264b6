// One bidirectional pad between its core and board ports
module pad_top (c2p, c2p_en, pad, p2c);
  input c2p;
  input c2p_en;
  inout pad;
  output p2c;

  sg13g2_IOPadInOut30mA u_pad (.c2p(c2p), .c2p_en(c2p_en), .pad(pad), .p2c(p2c));
endmodule
