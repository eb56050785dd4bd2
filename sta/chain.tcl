read_liberty @LIBRARY@
# every figure in ns and pF, whatever units the library declares
set_cmd_units -time ns -capacitance pF
read_verilog @NETLIST@
link_design chain
set_input_transition -rise @SLEW_RISE@ [get_ports in]
set_input_transition -fall @SLEW_FALL@ [get_ports in]
set_load -rise @LOAD_RISE@ [get_ports out]
set_load -fall @LOAD_FALL@ [get_ports out]
report_checks -unconstrained -@EDGE@_from [get_ports in] -to [get_ports out] -format full -fields {slew cap} -digits @DIGITS@
