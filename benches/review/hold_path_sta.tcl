# The hold-padding path of hold_path_ratio.sp, timed with the kit's ss_n40C_1v28 Liberty.
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_verilog [file dirname [info script]]/hold_path.v
link_design hold_path
set_input_transition 0.1 [get_ports in]
set_load 0.002 [get_ports out]
report_checks -through [get_pins xd1/A] -to [get_ports out] -unconstrained -path_delay max -format full -digits 3
