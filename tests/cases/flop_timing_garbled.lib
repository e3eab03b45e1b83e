/* A made-up flip-flop whose setup table holds a word */
library (made_up) {
    time_unit : "1ns";
    cell (twindle__dff_1) {
        area : 19.706;
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.1, 0.4, 0.9");
                    values ("0.11, 0.12, 0.13", \
                            "0.14, 0.1x5, 0.16", \
                            "0.17, 0.18, 0.19");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.1, 0.4, 0.9");
                    values ("0.21, 0.22, 0.23", \
                            "0.24, 0.25, 0.26", \
                            "0.27, 0.28, 0.29");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.1, 0.4, 0.9");
                    values ("-0.01, -0.02, -0.03", \
                            "-0.04, -0.05, -0.06", \
                            "-0.07, -0.08, -0.09");
                }
                fall_constraint (constraint_3x3) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.1, 0.4, 0.9");
                    values ("0.012, 0.02, 0.03", \
                            "0.04, 0.06, 0.06", \
                            "0.07, 0.08, 0.09");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_3x2) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.0005, 0.005");
                    values ("0.5, 0.6", \
                            "0.7, 0.9", \
                            "1.5, 1.6");
                }
                cell_fall (delay_3x2) {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.0005, 0.005");
                    values ("0.5, 0.6", \
                            "0.8, 0.9", \
                            "1.5, 1.6");
                }
            }
        }
    }
}
