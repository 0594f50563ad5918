# write_ref_sdc.tcl redefines every clock with -period only, which puts the falling edge at half the period. Redefine the clocks from the CTS constraints before 5_1_grt.sdc is written.
set cts_sdc [open $::env(RESULTS_DIR)/4_cts.sdc]
foreach line [split [read $cts_sdc] "\n"] {
    if {[string match "create_clock *" $line]} {
        puts $line
        uplevel #0 $line
    }
}
close $cts_sdc
set_propagated_clock [all_clocks]
