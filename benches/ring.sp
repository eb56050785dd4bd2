* ring of @STAGES@ stages: @CELLS@
.lib @MODELS@ tt
@INCLUDES@
.temp @TEMP@
.option method=gear reltol=1e-4
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@INSTANCES@
* the loop starts from this one node; every other node settles from it
.ic v(n0)=0
.control
set num_threads=1
save n0
tran @STEP@ @STOP@
* rising crossings of n0 are counted on the waveform itself, so that the crossings read
* below all exist and a ring that stopped or never started is told apart from a failed run
let wave = v(n0)
let size = length(wave)
let above = wave gt @VHALF@
let later = above[1,size-1]
let earlier = above[0,size-2]
let ups = (later - earlier) gt 0.5
let count = mean(ups) * length(ups)
meas tran top max v(n0) from=@SPAN@ to=@STOP@
meas tran bottom min v(n0) from=@SPAN@ to=@STOP@
echo count = $&count
echo top = $&top
echo bottom = $&bottom
* echo prints six digits, so each period is printed as a difference in ps of its own
let k = 0
let r = 0
let crossing = 0
let previous = 0
let at = 0
let period = 0
while k < count & k < @MOST@
  let r = k + 1
  meas tran crossing when v(n0)=@VHALF@ rise=$&r
  let at = crossing * 1e12
  echo crossing_$&k = $&at
  if k > 0
    let period = (crossing - previous) * 1e12
    echo period_$&k = $&period
  end
  let previous = crossing
  let k = k + 1
end
quit 0
.endc
.end
