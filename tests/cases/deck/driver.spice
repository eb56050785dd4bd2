.subckt driver in out
r1 in out 1k
.ends
