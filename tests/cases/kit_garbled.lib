/* kit_small.lib with stub_inv's timing group left open */
library ("nokit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("stub_inv") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
        }
    }
    cell ("stub_buf") {
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
