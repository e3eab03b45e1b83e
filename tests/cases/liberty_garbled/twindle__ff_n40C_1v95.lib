/* The ff_n40C_1v95 library cut off inside inv_1 */
library (twindle__ff_n40C_1v95) {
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
