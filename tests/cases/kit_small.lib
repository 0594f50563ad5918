library ("nokit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0");
    }
    cell ("stub_inv") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0200000000");
                    values ("0.05, 0.20", \
                        "0.30, 0.45");
                }
            }
        }
    }
    cell ("stub_buf") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
