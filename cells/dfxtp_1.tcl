storage ff {IQ IQ_N} clocked_on CLK next_state D
footprint sky130_fd_sc_hd__dfxtp
pin CLK input clock
pin D input
pin Q output function IQ
arc CLK Q rising_edge non_unate
constraint D CLK rising
