/* ----------------------------------------------------------------------------
 * new.lib  Rebuilt library with one change in each table kind
 * ---------------------------------------------------------------------------- */
library ("new") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.040, 0.080", "0.060, 0.150");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.030, 0.070", "0.050, 0.090");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.030, 0.050", "0.080, 0.090");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.020, 0.052", "0.040, 0.060");
                }
            }
        }
    }
    cell ("ha_buf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.020, 0.040", "0.030, 0.060");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.025, 0.060", "0.045, 0.100");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.015, 0.030", "0.020, 0.050");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.015, 0.035", "0.030, 0.050");
                }
            }
        }
    }
}
