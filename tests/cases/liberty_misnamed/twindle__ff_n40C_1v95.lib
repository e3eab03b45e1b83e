/* The ff_n40C_1v95 library cut down to inv_1, under the library name of the four-corner files */
library (twindle) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions (ff_n40C_1v95) {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : ff_n40C_1v95;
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
    voltage_map (VPWR, 1.95);
    voltage_map (VGND, 0);
    voltage_map (VPB, 1.95);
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
        cell_leakage_power : 0.0067074;
        leakage_power () {
            when : "!A";
            value : 6.3147e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.0067074;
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
            capacitance : 0.0016035;
            rise_capacitance : 0.0016035;
            fall_capacitance : 0.0016036;
            max_transition : 0.874;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.05;
            max_transition : 0.874;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.021058, 0.027336, 0.040212, 0.067164, 0.12456, 0.24707, 0.51172", \
                            "0.023767, 0.029942, 0.042848, 0.070039, 0.12779, 0.25004, 0.51496", \
                            "0.031364, 0.037323, 0.050005, 0.077153, 0.13517, 0.25796, 0.52227", \
                            "0.046824, 0.054565, 0.067817, 0.094614, 0.1525, 0.27561, 0.5403", \
                            "0.0715, 0.083322, 0.10336, 0.13577, 0.19336, 0.31624, 0.58134", \
                            "0.11286, 0.1304, 0.16089, 0.21027, 0.28623, 0.4106, 0.67527", \
                            "0.18993, 0.21403, 0.25747, 0.33128, 0.44732, 0.61922, 0.89187");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.019086, 0.027398, 0.045164, 0.083548, 0.1666, 0.34417, 0.72791", \
                            "0.019086, 0.027398, 0.045162, 0.083548, 0.16661, 0.34416, 0.72793", \
                            "0.020159, 0.027644, 0.045163, 0.083547, 0.16661, 0.34417, 0.72793", \
                            "0.028626, 0.034247, 0.048422, 0.083779, 0.1666, 0.34417, 0.72793", \
                            "0.043492, 0.051999, 0.066874, 0.095223, 0.16866, 0.34415, 0.72792", \
                            "0.067042, 0.080248, 0.10241, 0.13792, 0.19935, 0.35172, 0.72793", \
                            "0.10508, 0.12374, 0.15747, 0.21253, 0.29573, 0.4286, 0.75058");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.0093731, 0.011527, 0.015992, 0.025453, 0.045772, 0.089466, 0.1839", \
                            "0.011815, 0.013984, 0.018488, 0.028024, 0.048416, 0.091801, 0.18599", \
                            "0.014952, 0.018347, 0.024125, 0.033909, 0.054376, 0.097887, 0.19137", \
                            "0.017283, 0.022476, 0.03132, 0.045606, 0.067994, 0.11154, 0.2055", \
                            "0.01582, 0.023595, 0.036971, 0.05871, 0.092371, 0.14281, 0.23666", \
                            "0.0028444, 0.014447, 0.034394, 0.06704, 0.11804, 0.19429, 0.30817", \
                            "-0.041197, -0.023865, 0.0059592, 0.054698, 0.13107, 0.24626, 0.41833");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.0061746, 0.0088698, 0.014636, 0.027107, 0.054107, 0.11185, 0.23662", \
                            "0.0069973, 0.0092831, 0.014656, 0.027107, 0.054114, 0.11185, 0.23656", \
                            "0.010907, 0.013287, 0.017544, 0.02808, 0.054115, 0.11183, 0.23657", \
                            "0.017691, 0.021111, 0.027029, 0.03695, 0.058045, 0.11189, 0.23659", \
                            "0.029188, 0.034337, 0.043147, 0.057512, 0.080351, 0.12361, 0.23735", \
                            "0.049773, 0.057298, 0.070293, 0.091703, 0.12528, 0.17638, 0.26803", \
                            "0.088741, 0.09977, 0.11872, 0.14993, 0.19969, 0.27542, 0.3901");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("0.0049348, 0.0050439, 0.0051577, 0.0052585, 0.0052691, 0.0053275, 0.0053649", \
                            "0.0047543, 0.0048459, 0.0049812, 0.0051205, 0.0052035, 0.0051571, 0.0051889", \
                            "0.0046479, 0.0047018, 0.0047976, 0.0049394, 0.0050908, 0.0051684, 0.0051618", \
                            "0.0046432, 0.0046609, 0.0047024, 0.0047858, 0.0049222, 0.0050681, 0.005075", \
                            "0.0048062, 0.004788, 0.0047712, 0.0047732, 0.0048223, 0.0049289, 0.005025", \
                            "0.0053642, 0.0052912, 0.0051936, 0.0050805, 0.0049814, 0.0049402, 0.0049724", \
                            "0.0069675, 0.0067672, 0.0065025, 0.0061869, 0.0058366, 0.0055007, 0.0052474");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.00623, 0.0142, 0.0324, 0.0738, 0.168, 0.383, 0.874");
                    index_2 ("0.0005, 0.00108, 0.00232, 0.005, 0.0108, 0.0232, 0.05");
                    values ("-0.00053009, -0.00048204, -0.00043874, -0.00039704, -0.00039664, -0.0003983, -0.00038648", \
                            "-0.00066483, -0.00059178, -0.00051509, -0.00045032, -0.00040843, -0.00041109, -0.00040121", \
                            "-0.00082465, -0.00074271, -0.00063543, -0.00053161, -0.00045775, -0.00041439, -0.00039706", \
                            "-0.00092481, -0.00087092, -0.0007748, -0.00065027, -0.0005348, -0.00045769, -0.00041223", \
                            "-0.00082205, -0.00082616, -0.00080447, -0.00073259, -0.0006205, -0.00051679, -0.00044467", \
                            "-0.00022518, -0.00031973, -0.00043461, -0.00052799, -0.00055278, -0.00051094, -0.00045234", \
                            "0.001571, 0.0013467, 0.001008, 0.00058877, 0.00019545, -7.6095e-05, -0.00021751");
                }
            }
        }
    }
}
