* clock to q of @CELL@: clock slew @SLEW@ ns, load @LOAD@ pF
.lib @MODELS@ tt
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
xdut @CONNECT@ @CELL@
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@SIDES@
vclk @CLOCKPIN@ 0 pwl(@CLOCK@)
vdata @DATAPIN@ 0 pwl(@DATA@)
cload @OUTPIN@ 0 @LOADFF@f
.control
set num_threads=1
tran @STEP@ @STOP@
* the priming edge sets Q from an arbitrary power-up state, so captures start at the second edge
meas tran clock_rise when v(@CLOCKPIN@)=@VCLOCK@ rise=2
meas tran clock_fall when v(@CLOCKPIN@)=@VCLOCK@ rise=3
meas tran begin_rise find v(@OUTPIN@) at=@START_RISE@
meas tran end_rise find v(@OUTPIN@) at=@END_RISE@
meas tran begin_fall find v(@OUTPIN@) at=@START_FALL@
meas tran end_fall find v(@OUTPIN@) at=@END_FALL@
let start_rise = begin_rise
let level_rise = end_rise
let start_fall = begin_fall
let level_fall = end_fall
print start_rise level_rise start_fall level_fall
* delays are read only where Q left the old rail for the new one, so a window without
* a capture leaves them out instead of stopping ngspice on a missing crossing
if abs(start_rise) < @VSETTLE@ & abs(level_rise - @VDD@) < @VSETTLE@
  meas tran last_rise when v(@OUTPIN@)=@VOUT@ cross=last from=@START_RISE@ to=@END_RISE@
  meas tran first_rise when v(@OUTPIN@)=@VOUT@ cross=1 from=@START_RISE@ to=@END_RISE@
  meas tran low_rise when v(@OUTPIN@)=@VLOW@ rise=last from=@START_RISE@ to=@END_RISE@
  meas tran high_rise when v(@OUTPIN@)=@VHIGH@ rise=last from=@START_RISE@ to=@END_RISE@
  let tpcq_rise = last_rise - clock_rise
  let tccq_rise = first_rise - clock_rise
  let transition_rise = (high_rise - low_rise) / @DERATE@
  print tpcq_rise tccq_rise transition_rise
end
if abs(start_fall - @VDD@) < @VSETTLE@ & abs(level_fall) < @VSETTLE@
  meas tran last_fall when v(@OUTPIN@)=@VOUT@ cross=last from=@START_FALL@ to=@END_FALL@
  meas tran first_fall when v(@OUTPIN@)=@VOUT@ cross=1 from=@START_FALL@ to=@END_FALL@
  meas tran high_fall when v(@OUTPIN@)=@VHIGH@ fall=last from=@START_FALL@ to=@END_FALL@
  meas tran low_fall when v(@OUTPIN@)=@VLOW@ fall=last from=@START_FALL@ to=@END_FALL@
  let tpcq_fall = last_fall - clock_fall
  let tccq_fall = first_fall - clock_fall
  let transition_fall = (low_fall - high_fall) / @DERATE@
  print tpcq_fall tccq_fall transition_fall
end
quit 0
.endc
.end
