* pin capacitance of @CELL@ at @PIN@ with @SIDE@, charge over swing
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
vpin @PINNODE@ 0 pwl(@RAMP@)
@LOADS@
.control
set num_threads=1
tran @STEP@ @STOP@
meas tran charge_rise integ i(vpin) from=@RISE_FROM@ to=@RISE_TO@
meas tran charge_fall integ i(vpin) from=@FALL_FROM@ to=@FALL_TO@
* the source's current flows into its plus node, so the charge it delivers on a rise is negative
let capacitance_rise = -charge_rise / @VDD@
let capacitance_fall = charge_fall / @VDD@
print capacitance_rise capacitance_fall
quit 0
.endc
.end
