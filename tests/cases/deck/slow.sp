* rc step through @RESISTANCE@ ohm into 1 pF, held at a 0.1 ps step for 100 ns
vin in 0 pwl(0 0 10p 1)
r1 in out @RESISTANCE@
c1 out 0 1p
.control
set num_threads=1
tran 0.1p 100n
meas tran crossing when v(out)=0.5 rise=1
let delay = crossing
print delay
quit 0
.endc
.end
