// Pad ring of the timed paths with a missing semicolon
module pad_ring (
  input  in_a,
  input  in_b,
  input  in_en,
  input  in_dir,
  output out16,
  output out4,
  output outx,
  output tri4,
  inout  io30
);
  wire from_io30

  assign out16 = in_a;
  assign tri4 = in_en ? in_a : 1'bz;
  assign io30 = in_dir ? in_b : 1'bz;
  assign from_io30 = io30;
  assign out4 = from_io30;
  assign outx = in_a ^ from_io30;
endmodule
