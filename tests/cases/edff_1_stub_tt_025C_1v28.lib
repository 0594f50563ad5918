/* Stub model of edff_1 for probing STA and synthesis tools at tt_025C_1v28.
   Every figure is a placeholder, not a characterised value. */
library ("edff_1_stub_tt_025C_1v28") {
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
    nom_temperature : 25.000000000;
    nom_voltage : 1.2800000000;
    default_operating_conditions : "tt_025C_1v28";
    operating_conditions ("tt_025C_1v28") {
        voltage : 1.2800000000;
        process : 1.0000000000;
        temperature : 25.000000000;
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
            detection_window_open : -0.0400000000;  /* ns after the rising CLK edge */
            detection_window_close : 0.0500000000;  /* ns after the closing edge */
            detection_window_close_edge : "falling";

            /* MASTER CAPTURE */
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_2x2") {
                    values ("0.1200, 0.2000", \
                        "0.0900, 0.1700");
                }
                fall_constraint ("check_2x2") {
                    values ("0.1400, 0.2200", \
                        "0.1100, 0.1900");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("check_2x2") {
                    values ("-0.0400, -0.0900", \
                        "0.0000, -0.0500");
                }
                fall_constraint ("check_2x2") {
                    values ("-0.0500, -0.1000", \
                        "-0.0100, -0.0600");
                }
            }

            /* WINDOW CLOSE, MEASURED ON ERR */
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
                rise_constraint ("check_2x2") {
                    values ("0.1000, 0.1800", \
                        "0.0700, 0.1500");
                }
                fall_constraint ("check_2x2") {
                    values ("0.1100, 0.1900", \
                        "0.0800, 0.1600");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("check_2x2") {
                    values ("0.0500, 0.0000", \
                        "0.0800, 0.0300");
                }
                fall_constraint ("check_2x2") {
                    values ("0.0400, -0.0100", \
                        "0.0700, 0.0200");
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
                    values ("0.5500, 0.7800", \
                        "0.6000, 0.8300");
                }
                cell_fall ("delay_2x2") {
                    values ("0.5200, 0.7200", \
                        "0.5700, 0.7700");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1000, 0.4500", \
                        "0.1100, 0.4600");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0800, 0.3300", \
                        "0.0900, 0.3400");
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
                    values ("0.7000, 0.9300", \
                        "0.7500, 0.9800");
                }
                cell_fall ("delay_2x2") {
                    values ("0.6700, 0.8700", \
                        "0.7200, 0.9200");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1000, 0.4500", \
                        "0.1100, 0.4600");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0800, 0.3300", \
                        "0.0900, 0.3400");
                }
            }

            /* D THROUGH THE OPEN SHADOW LATCH */
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    values ("0.4500, 0.6800", \
                        "0.5200, 0.7500");
                }
                cell_fall ("delay_2x2") {
                    values ("0.4200, 0.6200", \
                        "0.4900, 0.6900");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1000, 0.4500", \
                        "0.1100, 0.4600");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0800, 0.3300", \
                        "0.0900, 0.3400");
                }
            }
        }
    }
}
