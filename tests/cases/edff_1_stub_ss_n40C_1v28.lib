/* Stub model of edff_1 for probing STA and synthesis tools at ss_n40C_1v28.
   Every figure is a placeholder, not a characterised value. */
library ("edff_1_stub_ss_n40C_1v28") {
    define(detection_window_open, pin, float);
    define(detection_window_close, pin, float);
    define(detection_window_close_edge, pin, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.2800000000;
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.2800000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.2800000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.2800000000);
    voltage_map ("VNB", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    default_max_transition : 1.5000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_leakage_power_density : 0.0000000000;

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0500000000, 1.0000000000");
        index_2 ("0.0020000000, 0.0500000000");
    }
    lu_table_template ("check_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.0500000000, 1.0000000000");
        index_2 ("0.0500000000, 1.0000000000");
    }

    cell ("edff_1") {
        area : 35.033600000;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        latch ("IS", "ISN") {
            enable : "CLK";
            data_in : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }

        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }

        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0024000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            detection_window_open : -0.1000000000;  /* ns after the rising CLK edge */
            detection_window_close : 0.1500000000;  /* ns after the closing edge */
            detection_window_close_edge : "falling";

            /* MASTER CAPTURE */
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_2x2") {
                    values ("0.3500, 0.6000", \
                        "0.2500, 0.5000");
                }
                fall_constraint ("check_2x2") {
                    values ("0.4000, 0.6500", \
                        "0.3000, 0.5500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_2x2") {
                    values ("-0.1000, -0.2500", \
                        "0.0000, -0.1500");
                }
                fall_constraint ("check_2x2") {
                    values ("-0.1200, -0.2800", \
                        "-0.0200, -0.1800");
                }
            }

            /* WINDOW CLOSE, MEASURED ON ERR */
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("check_2x2") {
                    values ("0.3000, 0.5500", \
                        "0.2000, 0.4500");
                }
                fall_constraint ("check_2x2") {
                    values ("0.3200, 0.5700", \
                        "0.2200, 0.4700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("check_2x2") {
                    values ("0.1500, 0.0000", \
                        "0.2500, 0.1000");
                }
                fall_constraint ("check_2x2") {
                    values ("0.1300, -0.0200", \
                        "0.2300, 0.0800");
                }
            }
        }

        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0500000000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    values ("1.9000, 2.5000", \
                        "2.0500, 2.6500");
                }
                cell_fall ("delay_2x2") {
                    values ("1.8000, 2.3000", \
                        "1.9500, 2.4500");
                }
                rise_transition ("delay_2x2") {
                    values ("0.3000, 1.4000", \
                        "0.3200, 1.4200");
                }
                fall_transition ("delay_2x2") {
                    values ("0.2400, 1.0000", \
                        "0.2600, 1.0200");
                }
            }
        }

        pin ("ERR") {
            direction : "output";
            function : "(IQ^IS)";
            max_capacitance : 0.0500000000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";

            /* ERR CLEARS OR HOLDS AT THE RISING EDGE */
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    values ("2.3000, 2.9000", \
                        "2.4500, 3.0500");
                }
                cell_fall ("delay_2x2") {
                    values ("2.2000, 2.7000", \
                        "2.3500, 2.8500");
                }
                rise_transition ("delay_2x2") {
                    values ("0.3000, 1.4000", \
                        "0.3200, 1.4200");
                }
                fall_transition ("delay_2x2") {
                    values ("0.2400, 1.0000", \
                        "0.2600, 1.0200");
                }
            }

            /* D THROUGH THE OPEN SHADOW LATCH */
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    values ("1.4000, 2.0000", \
                        "1.6000, 2.2000");
                }
                cell_fall ("delay_2x2") {
                    values ("1.3000, 1.8000", \
                        "1.5000, 2.0000");
                }
                rise_transition ("delay_2x2") {
                    values ("0.3000, 1.4000", \
                        "0.3200, 1.4200");
                }
                fall_transition ("delay_2x2") {
                    values ("0.2400, 1.0000", \
                        "0.2600, 1.0200");
                }
            }
        }
    }
}
