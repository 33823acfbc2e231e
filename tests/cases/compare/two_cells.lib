/* ----------------------------------------------------------------------------
 * two_cells.lib  Small library for the comparison tests
 * ---------------------------------------------------------------------------- */
library ("two_cells") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.005;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.040, 0.080", \
                        "0.060, 0.120");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.030, 0.050", \
                        "0.070, 0.090");
                }
            }
        }
    }
    cell ("no_leakage") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.040, 0.080", \
                        "0.060, 0.120");
                }
            }
        }
    }
}
