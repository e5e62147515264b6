* Test device models
.model rtest r (rsh='100 * rscale')
.include 'sub/params.inc'
