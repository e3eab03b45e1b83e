/* The tt_025C_1v80 library cut down to inv_1, to read in place of another corner's file */
library (twindle__tt_025C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt_025C_1v80;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VNB, 0);
    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell (twindle__inv_1) {
        area : 2.8152;
        cell_leakage_power : 0.0025582;
        leakage_power () {
            when : "!A";
            value : 5.8445e-05;
        }
        leakage_power () {
            when : "A";
            value : 0.0025582;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            related_bias_pin : VPB;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            related_bias_pin : VNB;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : VPB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : VNB;
        }
        pin (A) {
            direction : input;
            capacitance : 0.0015659;
            rise_capacitance : 0.0015673;
            fall_capacitance : 0.0015646;
            max_transition : 1.18;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.05;
            max_transition : 1.18;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.030466, 0.038964, 0.05646, 0.093212, 0.17156, 0.33893, 0.70137", \
                            "0.034876, 0.043299, 0.060888, 0.097968, 0.17683, 0.34395, 0.70649", \
                            "0.046441, 0.054637, 0.072019, 0.10913, 0.18839, 0.35621, 0.71757", \
                            "0.070468, 0.080832, 0.098616, 0.1354, 0.21464, 0.38296, 0.74482", \
                            "0.10876, 0.12515, 0.15259, 0.1961, 0.27489, 0.44315, 0.80576", \
                            "0.16969, 0.19558, 0.23918, 0.3077, 0.41022, 0.5794, 0.9419", \
                            "0.27225, 0.311, 0.3782, 0.48641, 0.64859, 0.88051, 1.2494");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.026727, 0.037909, 0.061816, 0.11347, 0.22524, 0.46422, 0.9807", \
                            "0.026727, 0.037909, 0.061816, 0.11346, 0.22525, 0.46422, 0.98069", \
                            "0.027798, 0.038039, 0.061813, 0.11347, 0.22525, 0.46422, 0.98065", \
                            "0.038962, 0.0464, 0.065558, 0.11356, 0.22525, 0.46421, 0.9807", \
                            "0.061635, 0.07223, 0.090693, 0.12783, 0.22711, 0.4642, 0.98068", \
                            "0.098907, 0.11566, 0.14324, 0.1872, 0.26576, 0.47158, 0.9807", \
                            "0.15631, 0.18343, 0.22866, 0.29788, 0.40026, 0.56769, 1.0027");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.014454, 0.017583, 0.024075, 0.037837, 0.067316, 0.13086, 0.26838", \
                            "0.018601, 0.021766, 0.028337, 0.042222, 0.071896, 0.13487, 0.27165", \
                            "0.025406, 0.030076, 0.037995, 0.052001, 0.081835, 0.14517, 0.28115", \
                            "0.033375, 0.040656, 0.052962, 0.072631, 0.10394, 0.16745, 0.30419", \
                            "0.040466, 0.05182, 0.071008, 0.10155, 0.14797, 0.21732, 0.35429", \
                            "0.03983, 0.05753, 0.087452, 0.13505, 0.20701, 0.31182, 0.4663", \
                            "0.01325, 0.040691, 0.087217, 0.16142, 0.27363, 0.43622, 0.67174");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.0093305, 0.013248, 0.021641, 0.039791, 0.079069, 0.16308, 0.34461", \
                            "0.01012, 0.013574, 0.021642, 0.039798, 0.079066, 0.16308, 0.34458", \
                            "0.015394, 0.018595, 0.024734, 0.04057, 0.079061, 0.16307, 0.34461", \
                            "0.02507, 0.029576, 0.037445, 0.050815, 0.082673, 0.16302, 0.3446", \
                            "0.042024, 0.048816, 0.060334, 0.079162, 0.10943, 0.17422, 0.34464", \
                            "0.071578, 0.082067, 0.099654, 0.12772, 0.17125, 0.23817, 0.37418", \
                            "0.12437, 0.14073, 0.16801, 0.21108, 0.27654, 0.37385, 0.52248");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.0042962, 0.0043804, 0.0044616, 0.0045168, 0.0045595, 0.0044884, 0.0044166", \
                            "0.0041536, 0.0042276, 0.004329, 0.0044348, 0.0044882, 0.004426, 0.0044855", \
                            "0.0040523, 0.0041014, 0.004183, 0.0042998, 0.0044118, 0.0044394, 0.0044301", \
                            "0.004013, 0.0040367, 0.0040836, 0.0041656, 0.0042854, 0.0043842, 0.0043454", \
                            "0.0040618, 0.0040624, 0.0040714, 0.0041029, 0.0041702, 0.0042724, 0.0043467", \
                            "0.0042904, 0.0042619, 0.004225, 0.0041898, 0.0041763, 0.0042055, 0.0042738", \
                            "0.0049647, 0.0048831, 0.0047706, 0.0046321, 0.0044855, 0.0043664, 0.0043066");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.00939, 0.021, 0.047, 0.105, 0.235, 0.526, 1.18");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("-0.00035461, -0.00031291, -0.0002732, -0.00024312, -0.00024517, -0.00023474, -0.00022489", \
                            "-0.00047018, -0.00040714, -0.00033954, -0.00028419, -0.00024922, -0.00023489, -0.00023556", \
                            "-0.00061094, -0.00053949, -0.00044548, -0.00035433, -0.00029053, -0.00025288, -0.00023589", \
                            "-0.00072007, -0.00066679, -0.00057733, -0.00046369, -0.00036175, -0.00029273, -0.00025522", \
                            "-0.00072356, -0.00070623, -0.00066194, -0.00057524, -0.00045956, -0.00035725, -0.00028909", \
                            "-0.00050456, -0.00053338, -0.00056063, -0.00056238, -0.00051258, -0.00042212, -0.00033475", \
                            "0.00023721, 0.0001396, 1.6706e-06, -0.00015433, -0.00028102, -0.00033324, -0.00031462");
                }
            }
        }
    }
}
