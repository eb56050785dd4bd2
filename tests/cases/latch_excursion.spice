.subckt excursion_inside D GATE VGND VNB VPB VPWR Q
xlatch D GATE Q leaky_latch share=0.17
.ends
.subckt excursion_outside D GATE VGND VNB VPB VPWR Q
xlatch D GATE Q leaky_latch share=0.19
.ends
* The store follows D with a 1 ps time constant while GATE is high and floats while it
* is low. Once GATE has fallen, Q moves SHARE volts from the store towards D for each
* full swing between them, the supply being taken as 1.8 V.
.subckt leaky_latch D GATE Q params: share=0.17
bfollow 0 store i=1m * v(GATE) / 1.8 * (v(D) - v(store))
cstore store 0 1f
rstore store 0 1e12
bout Q 0 v=v(store) + share * (v(D) - v(store)) / 1.8 * (1 - v(GATE) / 1.8)
.ends
