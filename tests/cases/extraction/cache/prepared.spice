* Extracted netlist of a small cell, prepared for ngspice (cache case).

.subckt sky130_fd_io__top_gpiov2 PAD OUT VSSD VDDIO
X0 VDDIO OUT PAD VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6
X1 PAD OUT VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.6
C1 PAD VSSD 0.83259f
C2 OUT VSSD 0.21927f
C3 PAD n1 0.0412f
Rfloat_n1 n1 0 1e+09
.ends sky130_fd_io__top_gpiov2
