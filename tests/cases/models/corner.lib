* Test model library with two corner sections
.lib typ
.param rscale = 1.0
.include "devices.inc"
.endl typ

.lib fast
.param rscale = 0.9
.lib "sub/shared.lib" common
.include devices.inc
.endl fast
