set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]

# LIBRARIES AND DESIGN
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty [file join $root tests cases edff_1_stub_ss_n40C_1v28.lib]
read_verilog [file join $here edff_probe.v]
link_design edff_probe
read_sdc [file join $here edff_probe.sdc]

proc section {name} {
  puts "=== $name"
}
