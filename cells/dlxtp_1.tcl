storage latch {IQ IQ_N} enable GATE data_in D
footprint sky130_fd_sc_hd__dlxtp
pin D input
pin GATE input clock
pin Q output function IQ
arc GATE Q rising_edge non_unate
arc D Q combinational positive_unate
constraint D GATE falling
