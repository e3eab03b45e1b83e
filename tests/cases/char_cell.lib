/* A made-up library for the Verilog generator: every entry differs */
library (made_up) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (made_up__nand2_1) {
        area : 3.7536;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            capacitance : 0.0015;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0016;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.011, 0.012, 0.013, 0.014, 0.015, 0.016, 0.017", \
                            "0.021, 0.022, 0.023, 0.024, 0.025, 0.026, 0.027", \
                            "0.031, 0.032, 0.033, 0.034, 0.035, 0.036, 0.037", \
                            "0.041, 0.042, 0.043, 0.044, 0.045, 0.046, 0.047", \
                            "0.051, 0.052, 0.053, 0.054, 0.055, 0.056, 0.057", \
                            "0.061, 0.062, 0.063, 0.064, 0.065, 0.066, 0.067", \
                            "0.071, 0.072, 0.073, 0.074, 0.075, 0.076, 0.077");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115, 0.116, 0.117", \
                            "0.121, 0.122, 0.123, 0.124, 0.125, 0.126, 0.127", \
                            "0.131, 0.132, 0.133, 0.134, 0.135, 0.136, 0.137", \
                            "0.141, 0.142, 0.143, 0.144, 0.145, 0.146, 0.147", \
                            "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
                            "0.161, 0.162, 0.163, 0.164, 0.165, 0.166, 0.167", \
                            "0.171, 0.172, 0.173, 0.174, 0.175, 0.176, 0.177");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.211, 0.212, 0.213, 0.214, 0.215, 0.216, 0.217", \
                            "0.221, 0.222, 0.223, 0.224, 0.225, 0.226, 0.227", \
                            "0.231, 0.232, 0.233, 0.234, 0.235, 0.236, 0.237", \
                            "0.241, 0.242, 0.243, 0.244, 0.245, 0.246, 0.247", \
                            "0.251, 0.252, 0.253, 0.254, 0.255, 0.256, 0.257", \
                            "0.261, 0.262, 0.263, 0.264, 0.265, 0.266, 0.267", \
                            "0.271, 0.272, 0.273, 0.274, 0.275, 0.276, 0.277");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.311, 0.312, 0.313, 0.314, 0.315, 0.316, 0.317", \
                            "0.321, 0.322, 0.323, 0.324, 0.325, 0.326, 0.327", \
                            "0.331, 0.332, 0.333, 0.334, 0.335, 0.336, 0.337", \
                            "0.341, 0.342, 0.343, 0.344, 0.345, 0.346, 0.347", \
                            "0.351, 0.352, 0.353, 0.354, 0.355, 0.356, 0.357", \
                            "0.361, 0.362, 0.363, 0.364, 0.365, 0.366, 0.367", \
                            "0.371, 0.372, 0.373, 0.374, 0.375, 0.376, 0.377");
                }
            }
        }
    }
}
