set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]

foreach corner {tt_025C_1v28 ss_n40C_1v28} {
  puts "=== stub $corner"
  read_liberty [file join $root tests cases edff_1_stub_$corner.lib]
  report_lib_cell edff_1_stub_$corner/edff_1
}
