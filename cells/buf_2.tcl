footprint sky130_fd_sc_hd__buf
pin A input
pin X output function A
arc A X combinational positive_unate
