.subckt stuck_output CLK D VGND VNB VPB VPWR Q
rclock CLK VGND 1meg
rdata D VGND 1meg
rout Q VGND 1k
.ends
