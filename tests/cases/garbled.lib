/* edff_1 cut short: the ff group lost its closing parenthesis. */
library ("edff_1_garbled") {
    time_unit : "1ns";
    cell ("edff_1") {
        ff ("IQ", "IQN" {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
    }
}
