* constraint probes of @CELL@ capturing Q @EDGE@
.lib @MODELS@ tt
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-5 trtol=1
* Times are in ps. D moves from old to new at t1 - lead and back to old at t1 + back,
* and t1 is the 50% time of the sampling edge, the clock's rise or a latch's closing
* edge. The load on Q is in fF.
.param lead=1000 back=1e6 t1=2000 rc=16.6667 rd=16.6667 old=@OLD@ new=@NEW@ load=@LOADFF@
xdut @CONNECT@ @CELL@
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 @VDD@
vvpwr vpwr 0 @VDD@
@SIDES@
vclk @CLOCKPIN@ 0 pwl(0 @BEFORE@ @PRIMING@ {(t1-rc/2)*1e-12} @BEFORE@ {(t1+rc/2)*1e-12} @AFTER@)
vdata @DATAPIN@ 0 pwl(0 {old} {(t1-lead-rd/2)*1e-12} {old} {(t1-lead+rd/2)*1e-12} {new} {(t1+back-rd/2)*1e-12} {new} {(t1+back+rd/2)*1e-12} {old})
cload @OUTPIN@ 0 {load*1e-15}
.save v(@OUTPIN@)
.end
