* rc step through @RESISTANCE@ ohm into 1 pF, read at @LEVEL@ V
vin in 0 pwl(0 0 10p 1)
r1 in out @RESISTANCE@
c1 out 0 1p
.control
set num_threads=1
tran 1p 5n
meas tran crossing when v(out)=@LEVEL@ rise=1
let delay = crossing
print delay
quit 0
.endc
.end
