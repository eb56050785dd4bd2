* @FROM@ to @TO@ of @CELL@ at @POINTS@ points of input slew and load
.lib @MODELS@ tt
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4
* Times are in ps and the load in fF. The input rises at t1 and falls at t2, each over
* a straight ramp of rin.
.param rin=16.6667 cl=0.5 t1=@START@ t2=1000
xdut @CONNECT@ @CELL@
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@SIDES@
vin @INPIN@ 0 pwl(0 0 {t1*1e-12} 0 {(t1+rin)*1e-12} @VDD@ {t2*1e-12} @VDD@ {(t2+rin)*1e-12} 0)
cload @OUTPIN@ 0 {cl*1e-15}
.control
set num_threads=1
* each vector ends in an unused 0, since compose makes a lone value a scalar that cannot be indexed
compose rin values @RIN@ 0
compose cl values @CL@ 0
compose t2 values @T2@ 0
compose stop values @STOP@ 0
compose step values @STEPS@ 0
let points = @POINTS@
let first = @FIRST@
let second = @SECOND@
let settle = @VSETTLE@
* state, made before the first analysis so that every plot sees it
let p = 0
let rinp = 0
let clp = 0
let t2p = 0
let startat = 0
let middleat = 0
let stopat = 0
let endat = 0
let stepat = 0
let delay = 0
let transition = 0
let early = 0
save @INPIN@ @OUTPIN@
while p < points
  let rinp = rin[p]
  let clp = cl[p]
  let t2p = t2[p]
  alterparam rin = $&rinp
  alterparam cl = $&clp
  alterparam t2 = $&t2p
  reset
  let startat = @START@ * 1e-12
  let middleat = t2p * 1e-12
  let stopat = stop[p] * 1e-12
  * the last level is read just before the end, where a find at the stop time may fall outside
  let endat = stopat - 1e-12
  let stepat = step[p] * 1e-12
  tran $&stepat $&stopat
  meas tran start_one find v(@OUTPIN@) at=$&startat
  meas tran end_one find v(@OUTPIN@) at=$&middleat
  meas tran end_two find v(@OUTPIN@) at=$&endat
  echo start_1_$&p = $&start_one
  echo end_1_$&p = $&end_one
  echo end_2_$&p = $&end_two
  * crossings are read only where the output went from one rail to the other, so a
  * window without a full swing leaves them out instead of stopping ngspice
  if abs(start_one - first) < settle & abs(end_one - second) < settle
    meas tran in_one when v(@INPIN@)=@VIN@ rise=1
    meas tran out_one when v(@OUTPIN@)=@VOUT@ cross=last from=$&startat to=$&middleat
    meas tran low_one when v(@OUTPIN@)=@VLOW@ cross=last from=$&startat to=$&middleat
    meas tran high_one when v(@OUTPIN@)=@VHIGH@ cross=last from=$&startat to=$&middleat
    meas tran early_one when v(@OUTPIN@)=@VOUT@ cross=1 from=$&startat to=$&middleat
    let delay = (out_one - in_one) * 1e12
    let transition = abs(high_one - low_one) * 1e12 / @DERATE@
    let early = (early_one - in_one) * 1e12
    echo delay_1_$&p = $&delay
    echo transition_1_$&p = $&transition
    echo early_1_$&p = $&early
  end
  if abs(end_one - second) < settle & abs(end_two - first) < settle
    meas tran in_two when v(@INPIN@)=@VIN@ fall=1
    meas tran out_two when v(@OUTPIN@)=@VOUT@ cross=last from=$&middleat to=$&endat
    meas tran low_two when v(@OUTPIN@)=@VLOW@ cross=last from=$&middleat to=$&endat
    meas tran high_two when v(@OUTPIN@)=@VHIGH@ cross=last from=$&middleat to=$&endat
    meas tran early_two when v(@OUTPIN@)=@VOUT@ cross=1 from=$&middleat to=$&endat
    let delay = (out_two - in_two) * 1e12
    let transition = abs(high_two - low_two) * 1e12 / @DERATE@
    let early = (early_two - in_two) * 1e12
    echo delay_2_$&p = $&delay
    echo transition_2_$&p = $&transition
    echo early_2_$&p = $&early
  end
  destroy all
  let p = p + 1
end
quit 0
.endc
.end
