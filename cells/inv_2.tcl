footprint sky130_fd_sc_hd__inv
pin A input
pin Y output function !A
arc A Y combinational negative_unate
