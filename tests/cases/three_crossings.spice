.subckt three_crossings CLK D VGND VNB VPB VPWR Q
xflop CLK D VGND VNB VPB VPWR inner sky130_fd_sc_hd__dfxtp_1
bcopy copy 0 v=v(inner)
rfast copy fast 50k
cfast fast 0 1f
rslow copy slow 200k
cslow slow 0 1f
* Q follows the flop but swings back to the other rail for about 100 ps after each edge
bout Q 0 v=v(inner) + (1.8 - 2 * v(inner)) * min(1, 3 * abs(v(fast) - v(slow)) / 1.8)
.ends
