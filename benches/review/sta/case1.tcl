source [file join [file dirname [file normalize [info script]]] setup.tcl]

set shadow_pins [get_pins {edff_short/D edff_mid/D}]

proc falling_checks {tag} {
  foreach {check delay} {setup max hold min} {
    foreach path {short mid} {
      section "$tag $check $path"
      report_checks -path_delay $delay -through [get_pins edff_$path/D] \
        -fall_to [get_clocks clk] -format full_clock_expanded
    }
  }
}

proc all_checks {tag} {
  foreach delay {max min} {
    section "$tag all $delay"
    report_checks -path_delay $delay -to [get_pins {edff_short/D edff_mid/D}] \
      -group_path_count 8 -endpoint_path_count 4 -format end
  }
}

# NO EXCEPTION
falling_checks default
all_checks default

# SHADOW CHECKS ONE CYCLE LATER
# The clock edge has to be named with -fall_to and the pins with -through,
# because OpenSTA drops -fall_to when -to is also given.
set_multicycle_path -setup 2 -through $shadow_pins -fall_to [get_clocks clk]
falling_checks multicycle
all_checks multicycle

# HOLD MULTIPLIER 1 UNDOES THE MOVE
set_multicycle_path -hold 1 -through $shadow_pins -fall_to [get_clocks clk]
section "multicycle hold 1"
report_checks -path_delay min -through [get_pins edff_short/D] \
  -fall_to [get_clocks clk] -format full_clock_expanded
unset_path_exceptions -through $shadow_pins -fall_to [get_clocks clk]

# TO WITH FALL_TO
set_multicycle_path -setup 2 -to [get_pins edff_short/D] -fall_to [get_clocks clk]
section "to with fall_to"
set sdc_channel [file tempfile sdc_file .sdc]
close $sdc_channel
write_sdc $sdc_file
set sdc_channel [open $sdc_file]
foreach line [split [read $sdc_channel] "\n"] {
  if {[string match "set_multicycle_path*" $line] || [string match "    -*" $line]} {
    puts $line
  }
}
close $sdc_channel
file delete $sdc_file
report_checks -path_delay max -to [get_pins edff_short/D] -group_path_count 4 \
  -endpoint_path_count 4 -format end
