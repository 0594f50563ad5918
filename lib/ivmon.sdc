# SETTINGS
# Each setting comes from a Tcl variable of the same name set before this file is read, or
# else from the environment (the flow's config.mk exports them).
proc ivmon_setting {name} {
    if {[info exists ::$name]} {
        return [set ::$name]
    }
    if {[info exists ::env([string toupper $name])]} {
        return $::env([string toupper $name])
    }
    error "ivmon.sdc: set $name or [string toupper $name]"
}

set ivmon_port [ivmon_setting ivmon_clock_port]
set ivmon_period [ivmon_setting ivmon_clock_period]
set ivmon_high [ivmon_setting ivmon_clock_high]
set ivmon_err_max [ivmon_setting ivmon_err_max_delay]

# CLOCK
# The high phase is edff's detection window. It must meet setup and hold at both corners, with
# the short paths into edff's D padded past the falling edge.
create_clock -name ivmon_clk -period $ivmon_period -waveform [list 0 $ivmon_high] [get_ports $ivmon_port]

# CELLS
proc ivmon_pins {pattern pin} {
    set cells [get_cells -quiet -hierarchical -filter "ref_name =~ $pattern"]
    if {[llength $cells] == 0} {
        return {}
    }
    return [get_pins -of_objects $cells -filter "lib_pin_name == $pin"]
}

set ivmon_edff_d [ivmon_pins edff_* D]
set ivmon_detector_d [concat $ivmon_edff_d [ivmon_pins tdff_* D] [ivmon_pins cnff_* D]]
set ivmon_detector_err [concat [ivmon_pins edff_* ERR] [ivmon_pins tdff_* ERR] [ivmon_pins cnff_* ERR]]
set ivmon_collector_in [concat [ivmon_pins errsticky4_* E0] [ivmon_pins errsticky4_* E1] \
    [ivmon_pins errsticky4_* E2] [ivmon_pins errsticky4_* E3]]

# EDFF SHADOW CHECKS
# The shadow's setup goes to the falling edge of the next cycle and its hold stays at the
# falling edge of the launching one. Written with -to on the pin, OpenSTA drops -fall_to.
if {[llength $ivmon_edff_d]} {
    set_multicycle_path -setup 2 -through $ivmon_edff_d -fall_to [get_clocks ivmon_clk]
}

# D TO ERR
# ERR answers a D change inside the window, which is a timing error and not a path to time
if {[llength $ivmon_detector_d] && [llength $ivmon_detector_err]} {
    set_false_path -through $ivmon_detector_d -through $ivmon_detector_err
}

# ERR TO COLLECTOR
# An ERR raised at the end of the window must still reach the collector before its setup, so
# its route and the collector's setup may take the period less the window's closing time and
# the D to ERR delay. OpenSTA takes no ERR pin as a start point, so the bound counts from the
# launching edge through the cell's CLK to ERR arc, and it is that allowance plus the least such
# arc. OpenSTA takes the setup off the bound.
if {[llength $ivmon_detector_err] && [llength $ivmon_collector_in]} {
    set_max_delay $ivmon_err_max -through $ivmon_detector_err -to $ivmon_collector_in
}
