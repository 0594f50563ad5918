/* ivmon__tt_025C_1v28 cut short while it was written, with a table row that lost its quotes. */
library ("ivmon__tt_025C_1v28") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("check_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.020000, 0.316228, 5.000000");
        index_2 ("0.020000, 0.316228, 5.000000");
    }

    cell ("edff_1") {
        leakage_power () {
            when : "!CLK&!D&!Q&!ERR";
            value : 0.052;
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_3x3") {
                    values ("-0.070000, -0.090000, -0.110000", \
                        -0.060000, -0.080000, -0.100000", \
                        "-0.050000, -0.07
