/* inv_1 alone, without its cell_fall table */
library (dff_liberty_inv) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (twindle__inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (delay_3x3) {
                    index_1 ("100, 200, 400");
                    index_2 ("0.001, 0.003, 0.005");
                    values ("1000, 1200, 1400", \
                            "1100, 1300, 1500", \
                            "1300, 1500, 1700");
                }
            }
        }
    }
}
