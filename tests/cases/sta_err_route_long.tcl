# Deliberate test bug: the route from sum_flop_1/ERR to sum_collector/E1 is annotated with 10 ns,
# far past the bound of lib/ivmon.sdc, so the set_max_delay on the ERR routes must fail on it.
set_assigned_delay -net -max -from [get_pins sum_flop_1/ERR] -to [get_pins sum_collector/E1] 10.0
