* Test parameters
.param cscale = 1.0
