* Test section shared by corners
.lib common
.param tscale = 1.0
.endl common
