* clk pin capacitance of extracted dfxtp_1 from a constant current, d held low
.lib @MODELS@ tt
.include @NETLIST@
.temp 25
.option method=gear reltol=1e-4
xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vd d 0 0
cq q 0 0.5f
* 1 uA flows into clk from t = 0. The initial condition holds clk at 0 for the operating point.
iclk 0 clk dc 1u
.ic v(clk)=0
.control
set num_threads=1
tran 1p 8n
meas tran full when v(clk)=1.8 rise=1
let charge_time = full
print charge_time
quit 0
.endc
.end
