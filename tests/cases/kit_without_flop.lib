library ("nokit") {
    delay_model : "table_lookup";
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0");
        index_2 ("1.0, 2.0");
    }
    cell ("nokit__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0200000000");
                    values ("0.05, 0.20", "0.30, 0.45");
                }
            }
        }
    }
}
