* listed setup and hold probes of extracted dlxtp_1 against its closing (falling) GATE
* edge; GATE and D slews 10 ps (16.667 ps ramps from 0 to 1.8 V), 0.5 fF on Q
.lib MODELS tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-5
* Times are in ns. D's first edge is centred on td, GATE falls centred on td + lead and D
* moves back centred on back ns after that. The control block repeats td and ramp, since
* it cannot read a .param.
.param td=0.5 ramp=0.0166667 before=BEFORE after=AFTER lead=1.0 back=10.0
* port order of the kit's schematic: D GATE VGND VNB VPB VPWR Q
xlatch d gate 0 0 vdd vdd q sky130_fd_sc_hd__dlxtp_1
vsupply vdd 0 1.8
* GATE is high from the operating point on, so that every node of the latch has settled
* at the level D starts at
vgate gate 0 pwl(0 1.8 {(td+lead-ramp/2)*1e-9} 1.8 {(td+lead+ramp/2)*1e-9} 0)
vd d 0 pwl(0 {before} {(td-ramp/2)*1e-9} {before} {(td+ramp/2)*1e-9} {after}
+ {(td+lead+back-ramp/2)*1e-9} {after} {(td+lead+back+ramp/2)*1e-9} {before})
cq q 0 0.5f
.control
set num_threads=1
let td = 0.5
let ramp = 0.0166667
* a setup probe (kind 0) puts GATE's fall its offset after D's first edge and leaves D
* there; a hold probe (kind 1) puts it 1.8 ns after and moves D back its offset after it
* Each value comes in brackets, since compose reads 1.0 -0.05 as a difference, and each
* vector ends in an unused 0, since compose makes a lone value a scalar.
compose kinds values KINDS 0
compose offsets values OFFSETS 0
let count = COUNT
let k = 0
let kind = 0
let offset = 0
let leadv = 0
let backv = 0
let tc = 0
let dstart = 0
let closing = 0
let qat = 0
let stopat = 0
let start = 0
let final = 0
let low = 0
let high = 0
let delay = 0
save q
while k < count
  let kind = kinds[k]
  let offset = offsets[k]
  let leadv = offset
  let backv = 10.0
  if kind = 1
    let leadv = 1.8
    let backv = offset
  end
  alterparam lead = $&leadv
  alterparam back = $&backv
  reset
  let tc = td + leadv
  let dstart = (td - ramp / 2) * 1e-9
  let closing = (tc - ramp / 2) * 1e-9
  let qat = (tc + 2.0) * 1e-9
  let stopat = (tc + 2.05) * 1e-9
  tran 1p $&stopat
  * Q where D starts to move, 2 ns after GATE's fall, and its extremes from the fall on
  meas tran qstart find v(q) at=$&dstart
  meas tran qfinal find v(q) at=$&qat
  meas tran qlow min v(q) from=$&closing to=$&qat
  meas tran qhigh max v(q) from=$&closing to=$&qat
  let start = qstart
  let final = qfinal
  let low = qlow
  let high = qhigh
  let delay = 0
  * D to Q from D's first edge to Q's last 50% crossing, only where Q went over
  if abs(start - BEFORE) < 0.18 & abs(final - AFTER) < 0.18
    meas tran crossing when v(q)=0.9 cross=last from=$&dstart to=$&qat
    let delay = (crossing - td * 1e-9) * 1e12
  end
  echo probe $&k $&kind $&offset $&start $&final $&low $&high $&delay
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
