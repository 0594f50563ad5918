# INPUTS
# OpenSTA passes no arguments to a script, so benches/sta/rules.py sets IVMON_STA_LIBERTY (a Tcl
# list), IVMON_STA_NETLIST, IVMON_STA_SPEF, IVMON_STA_CONFIG (the flow's config.mk), IVMON_STA_SDC
# and IVMON_STA_EXTRA (a Tcl list of files sourced after the SDC) in the environment.
foreach name {IVMON_STA_LIBERTY IVMON_STA_NETLIST IVMON_STA_SPEF IVMON_STA_CONFIG IVMON_STA_SDC} {
    if {![info exists ::env($name)]} {
        error "rules.tcl: $name is not set"
    }
}

foreach liberty $::env(IVMON_STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(IVMON_STA_NETLIST)
link_design pipe_err

# A cell missing from the Liberty files is linked as a black box, which has no timing at all.
foreach instance [get_cells *] {
    if {[$instance liberty_cell] eq "NULL"} {
        error "rules.tcl: no Liberty cell for [get_full_name $instance] ([get_property $instance ref_name])"
    }
}
read_spef $::env(IVMON_STA_SPEF)

# SETTINGS
# Each IVMON_* setting exported by the flow's config.mk becomes the Tcl variable that
# lib/ivmon.sdc reads, so the environment of the run cannot change it.
set config [open $::env(IVMON_STA_CONFIG)]
foreach line [split [read $config] "\n"] {
    if {[regexp {^\s*export\s+(IVMON_[A-Z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        set ::[string tolower $name] $value
    }
}
close $config

source $::env(IVMON_STA_SDC)

# The flow propagates the clock after CTS, and its 6_final.sdc does the same.
set_propagated_clock [all_clocks]

if {[info exists ::env(IVMON_STA_EXTRA)]} {
    foreach extra $::env(IVMON_STA_EXTRA) {
        source $extra
    }
}

# PINS OF EACH RULE
proc cell_pins {cell pin} {
    set cells [get_cells -quiet -filter "ref_name == $cell" *]
    if {[llength $cells] == 0} {
        error "rules.tcl: no $cell in the netlist"
    }
    return [get_pins -of_objects $cells -filter "lib_pin_name == $pin"]
}

set clock [get_clocks ivmon_clk]
set edff_d [cell_pins edff_1 D]
set tdff_d [cell_pins tdff_1 D]
set detector_d [concat $edff_d $tdff_d [cell_pins cnff_1 D]]
set detector_err [concat [cell_pins edff_1 ERR] [cell_pins tdff_1 ERR] [cell_pins cnff_1 ERR]]
set collector_e {}
foreach pin {E0 E1 E2 E3} {
    set collector_e [concat $collector_e [cell_pins errsticky4_1 $pin]]
}

# REPORT
# One line a rule and delay, the worst path end of those the rule selects:
#   ivmon_sta RULE min|max SLACK_NS ENDPOINT CHECK rise|fall
#   ivmon_sta RULE min|max none
# CHECK is the check role, or max_delay for a path that a set_max_delay bounds, and the edge is
# the one of ivmon_clk that the check is taken against.
proc report_rule {rule delay selection} {
    set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 \
        -endpoint_path_count 1 {*}$selection]
    if {[llength $ends] == 0} {
        puts "ivmon_sta $rule $delay none"
        return
    }
    set end [lindex $ends 0]
    set check [$end check_role]
    if {[$end is_path_delay]} {
        set check ${delay}_delay
    }
    set edge [expr {[[$end target_clk_edge] transition] eq "v" ? "fall" : "rise"}]
    puts [format "ivmon_sta %s %s %.4f %s %s %s" $rule $delay [expr {[$end slack] * 1e9}] \
        [get_full_name [$end pin]] $check $edge]
}

foreach delay {max min} {
    report_rule all $delay {}
    report_rule edff_shadow $delay [list -through $edff_d -fall_to $clock]
    report_rule edff_flop $delay [list -through $edff_d -rise_to $clock]
    report_rule tdff $delay [list -through $tdff_d]
    report_rule d_to_err $delay [list -through $detector_d -through $detector_err]
}
report_rule err_route max [list -through $detector_err -to $collector_e]
puts "ivmon_sta end"
