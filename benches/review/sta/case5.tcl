source [file join [file dirname [file normalize [info script]]] setup.tcl]

set shadow_d [get_pins edff_late/D]
set shadow_err [get_pins edff_late/ERR]
set collector_d [get_pins collect_late/D]

proc collector_paths {tag} {
  global collector_d
  section "$tag collector"
  report_checks -path_delay max -to $collector_d -format full_clock_expanded
  section "$tag collector all"
  report_checks -path_delay max -to $collector_d -group_path_count 6 \
    -endpoint_path_count 6 -format end
}

# NO EXCEPTION
collector_paths default
section "default edff"
report_checks -path_delay max -to $shadow_d -group_path_count 4 \
  -endpoint_path_count 4 -format end

# D TO ERR CUT
set_false_path -through $shadow_d -through $shadow_err
collector_paths "false path"
unset_path_exceptions -through $shadow_d -through $shadow_err

set_disable_timing -from D -to ERR [get_cells edff_late]
collector_paths "disabled arc"
unset_disable_timing -from D -to ERR [get_cells edff_late]

# ERR BUDGET
# The last D change that still raises ERR is 0.15 ns after the falling edge
# (detection_window_close in the stub), and D to ERR is at most 1.44 ns in the
# default report. The collector setup of 1.73 ns is the fall figure there.
set window_close [expr {5.0 + 0.15}]
set d_to_err 1.44
set collector_setup 1.73
set budget [format %.2f [expr {10.0 - $window_close - $d_to_err}]]
set budget_less_setup [format %.2f [expr {$budget - $collector_setup}]]

# ERR is not a start point, so OpenSTA warns and then starts a path segment there.
set_max_delay $budget_less_setup -from $shadow_err -to $collector_d
collector_paths "max delay less setup"
unset_path_exceptions -from $shadow_err -to $collector_d

set_max_delay $budget -from $shadow_err -to $collector_d
collector_paths "max delay"
unset_path_exceptions -from $shadow_err -to $collector_d

set_false_path -through $shadow_d -through $shadow_err
set_max_delay $budget -through $shadow_err -to $collector_d
collector_paths "max delay through"
