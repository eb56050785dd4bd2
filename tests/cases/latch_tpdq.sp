* D to Q of extracted dlxtp_1 by .measure, with GATE held high and one D ramp
* D slew 10 ps (a 16.667 ps ramp from 0 to 1.8 V, or back), 0.5 fF on Q
.lib MODELS tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-5
* port order of the kit's schematic: D GATE VGND VNB VPB VPWR Q
xlatch d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vsupply vdd 0 1.8
* GATE is high from the operating point on, so Q follows D from the start
vgate gate 0 1.8
* D starts at BEFORE and ramps to AFTER between 0.2 ns and 0.2166667 ns
vd d 0 pwl(0 BEFORE 0.2n BEFORE 0.2166667n AFTER)
cq q 0 0.5f
.tran 1p 1.3n
* Q where D starts to move and 1 ns later
.measure tran qbefore find v(q) at=0.2n
.measure tran qafter find v(q) at=1.2n
* tpdq from D's 50% crossing to Q's last 50% crossing
.measure tran tpdq trig v(d) val=0.9 EDGE=1 targ v(q) val=0.9 EDGE=last
.end
