/* A made-up flip-flop for the Verilog generator: the middle entries of the
   constraint tables differ between the two D edges, each way round */
library (made_up) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (made_up__dff_1) {
        area : 19.32;
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0016;
        }
        pin (D) {
            direction : input;
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (t) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.109, 0.110, 0.111", \
                            "0.119, 0.120, 0.121", \
                            "0.129, 0.130, 0.131");
                }
                fall_constraint (t) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.189, 0.190, 0.191", \
                            "0.199, 0.200, 0.201", \
                            "0.209, 0.210, 0.211");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (t) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.019, 0.020, 0.021", \
                            "0.029, 0.030, 0.031", \
                            "0.039, 0.040, 0.041");
                }
                fall_constraint (t) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.061, -0.060, -0.059", \
                            "-0.051, -0.050, -0.049", \
                            "-0.041, -0.040, -0.039");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (t) {
                    index_1 ("0.01, 0.02, 0.04, 0.08");
                    index_2 ("0.0005, 0.001, 0.002, 0.005");
                    values ("0.289, 0.290, 0.291, 0.292", \
                            "0.299, 0.300, 0.301, 0.302", \
                            "0.309, 0.310, 0.311, 0.312", \
                            "0.319, 0.320, 0.321, 0.322");
                }
                cell_fall (t) {
                    index_1 ("0.01, 0.02, 0.04, 0.08");
                    index_2 ("0.0005, 0.001, 0.002, 0.005");
                    values ("0.489, 0.490, 0.491, 0.492", \
                            "0.499, 0.500, 0.501, 0.502", \
                            "0.509, 0.510, 0.511, 0.512", \
                            "0.519, 0.520, 0.521, 0.522");
                }
            }
        }
    }
}
