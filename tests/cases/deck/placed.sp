* rc step through a driver read from the project into a load read from the build folder
.include @DRIVER@
.include @LOAD@
vin in 0 pwl(0 0 10p 1)
xdriver in out driver
xload out load
.control
set num_threads=1
tran 1p 5n
meas tran crossing when v(out)=0.5 rise=1
let delay = crossing
print delay
quit 0
.endc
.end
