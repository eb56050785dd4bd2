* stand-in for the extracted dfxtp_1, read only for its ports; no probe simulates it
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
rclock CLK VGND 1meg
rdata D VGND 1meg
rout Q VGND 1meg
.ends
