* outer
.include inner.spice
R1 a 0 1k
