* ring of 11 extracted inv_2 stages, each loaded by the next stage's input alone
* r1 starts at 0 V and the other nodes settle to the operating point around it
* the period is read at r7 from its rising crossings of 0.9 V
* meas prints the crossings in seconds, and the figures printed after them are in ns
.lib MODELS tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
xstage1 r1 vgnd vnb vpb vpwr r2 sky130_fd_sc_hd__inv_2
xstage2 r2 vgnd vnb vpb vpwr r3 sky130_fd_sc_hd__inv_2
xstage3 r3 vgnd vnb vpb vpwr r4 sky130_fd_sc_hd__inv_2
xstage4 r4 vgnd vnb vpb vpwr r5 sky130_fd_sc_hd__inv_2
xstage5 r5 vgnd vnb vpb vpwr r6 sky130_fd_sc_hd__inv_2
xstage6 r6 vgnd vnb vpb vpwr r7 sky130_fd_sc_hd__inv_2
xstage7 r7 vgnd vnb vpb vpwr r8 sky130_fd_sc_hd__inv_2
xstage8 r8 vgnd vnb vpb vpwr r9 sky130_fd_sc_hd__inv_2
xstage9 r9 vgnd vnb vpb vpwr r10 sky130_fd_sc_hd__inv_2
xstage10 r10 vgnd vnb vpb vpwr r11 sky130_fd_sc_hd__inv_2
xstage11 r11 vgnd vnb vpb vpwr r1 sky130_fd_sc_hd__inv_2
.ic v(r1)=0
.control
set num_threads=1
* A maximum step of 1 ps moved the period by 0.02% from a run at 0.5 ps, and 2 ps by 0.08%.
tran 1p 9n 0 1p
meas tran edge1 when v(r7)=0.9 rise=1
meas tran edge2 when v(r7)=0.9 rise=2
meas tran edge3 when v(r7)=0.9 rise=3
meas tran edge4 when v(r7)=0.9 rise=4
meas tran edge5 when v(r7)=0.9 rise=5
meas tran edge6 when v(r7)=0.9 rise=6
meas tran edge7 when v(r7)=0.9 rise=7
meas tran edge8 when v(r7)=0.9 rise=8
meas tran edge9 when v(r7)=0.9 rise=9
meas tran edge10 when v(r7)=0.9 rise=10
meas tran edge11 when v(r7)=0.9 rise=11
meas tran edge12 when v(r7)=0.9 rise=12
* the first three periods are start-up; the eight from edge 4 to edge 12 are measured
meas tran highest max v(r7) from=edge4 to=edge12
meas tran lowest min v(r7) from=edge4 to=edge12
let periods = vector(8)
let periods[0] = (edge5 - edge4) * 1e9
let periods[1] = (edge6 - edge5) * 1e9
let periods[2] = (edge7 - edge6) * 1e9
let periods[3] = (edge8 - edge7) * 1e9
let periods[4] = (edge9 - edge8) * 1e9
let periods[5] = (edge10 - edge9) * 1e9
let periods[6] = (edge11 - edge10) * 1e9
let periods[7] = (edge12 - edge11) * 1e9
let count = length(periods)
let period = mean(periods)
let longest = vecmax(periods)
let least = vecmin(periods)
let spread = (longest - least) / period
let startup = edge4 * 1e9
print count period longest least spread startup highest lowest
quit 0
.endc
.end
