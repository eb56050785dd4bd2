* setup and hold of extracted dfxtp_1 by a fixed-step sweep of the data offset
* clock and data slews 10 ps (16.667 ps ramps from 0 to 1.8 V), 0.5 fF on Q
.lib MODELS tt
.include NETLIST
.temp 25
.option method=gear reltol=1e-4
* tc is the clock's 50% time at capture; offsets and times are in ns
.param tc=3.0 ramp=0.0166667 before=BEFORE after=AFTER setup=2.0 hold=10.0
xflop clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vsupply vdd 0 1.8
* a first edge at 0.2 ns stores the level D starts at; the edge at tc is the one judged
vclk clk 0 pwl(0 0 0.2n 0 {0.2e-9+ramp*1e-9} 1.8 0.6n 1.8 {0.6e-9+ramp*1e-9} 0
+ {(tc-ramp/2)*1e-9} 0 {(tc+ramp/2)*1e-9} 1.8)
* D moves to the level to be captured setup ns before tc and back hold ns after it
vd d 0 pwl(0 {before} {(tc-setup-ramp/2)*1e-9} {before} {(tc-setup+ramp/2)*1e-9} {after}
+ {(tc+hold-ramp/2)*1e-9} {after} {(tc+hold+ramp/2)*1e-9} {before})
cq q 0 0.5f
.control
set num_threads=1
let k = 0
let offset = 0
let level = 0
let delay = 0
let first = FIRST
let step = STEP
let count = COUNT
while k < count
  let offset = first + k * step
  alterparam SWEPT = $&offset
  reset
  tran 2p 5.5n
  meas tran final find v(q) at=5.4n
  let level = final
  let delay = 0
  if abs(final - AFTER) < 0.18
    meas tran crossing when v(q)=0.9 cross=last from=3.0n to=5.4n
    let delay = (crossing - 3.0e-9) * 1e12
  end
  echo probe $&k $&offset $&level $&delay
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
