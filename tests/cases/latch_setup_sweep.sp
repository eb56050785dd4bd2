* setup of extracted dlxtp_1 against its closing (falling) GATE edge by a fixed-step
* sweep of the D offset; GATE and D slews 10 ps (16.667 ps ramps from 0 to 1.8 V), 0.5 fF on Q
.lib MODELS tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-5
* tc is GATE's 50% time as it falls; offsets and times are in ns. The control block
* below repeats tc and ramp, since it cannot read a .param.
.param tc=1.5 ramp=0.0166667 before=BEFORE after=AFTER setup=1.0
* port order of the kit's schematic: D GATE VGND VNB VPB VPWR Q
xlatch d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vsupply vdd 0 1.8
* GATE is high from the operating point on, so that Q follows the level D starts at with
* every node of the latch settled, and falls centred on tc. (A GATE opened during the run
* leaves an internal node settling for ns, over which D to Q grows by some ps.)
vgate gate 0 pwl(0 1.8 {(tc-ramp/2)*1e-9} 1.8 {(tc+ramp/2)*1e-9} 0)
* D moves to the level to be captured, its 50% point setup ns before tc, and stays there
vd d 0 pwl(0 {before} {(tc-setup-ramp/2)*1e-9} {before} {(tc-setup+ramp/2)*1e-9} {after})
cq q 0 0.5f
.control
set num_threads=1
let tc = 1.5
let ramp = 0.0166667
let k = 0
let offset = 0
let dstart = 0
let dmiddle = 0
let start = 0
let final = 0
let delay = 0
let first = FIRST
let step = STEP
let count = COUNT
save q
while k < count
  let offset = first + k * step
  alterparam setup = $&offset
  reset
  tran 1p 3.1n
  * Q is read where D starts to move and 1.5 ns after GATE has fallen
  let dstart = (tc - offset - ramp / 2) * 1e-9
  let dmiddle = (tc - offset) * 1e-9
  meas tran qstart find v(q) at=$&dstart
  meas tran qfinal find v(q) at=3.0n
  let start = qstart
  let final = qfinal
  let delay = 0
  * tpdq, from D's 50% point to Q's last 50% crossing, only where Q went over
  if abs(start - BEFORE) < 0.18 & abs(final - AFTER) < 0.18
    meas tran crossing when v(q)=0.9 cross=last from=$&dstart to=3.0n
    let delay = (crossing - dmiddle) * 1e12
  end
  echo probe $&k $&offset $&start $&final $&delay
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
