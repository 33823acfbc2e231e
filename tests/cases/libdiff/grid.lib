/* ----------------------------------------------------------------------------
 * grid.lib  Inverter on a grid with an added and a moved point
 * ---------------------------------------------------------------------------- */
library ("grid") {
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
                cell_rise ("del_1_3_2") {
                    index_1("0.05, 0.10, 0.150000000001");
                    index_2("0.004, 0.008");
                    values("0.040, 0.200", "0.050, 0.200", "0.068, 0.200");
                }
                rise_transition ("del_1_3_2") {
                    index_1("0.05, 0.10, 0.150000000001");
                    index_2("0.004, 0.008");
                    values("0.030, 0.300", "0.040, 0.300", "0.050, 0.300");
                }
                cell_fall ("del_1_3_2") {
                    index_1("0.05, 0.10, 0.150000000001");
                    index_2("0.004, 0.008");
                    values("0.030, 0.300", "0.045, 0.300", "0.070, 0.300");
                }
                fall_transition ("del_1_3_2") {
                    index_1("0.05, 0.10, 0.150000000001");
                    index_2("0.004, 0.008");
                    values("0.023, 0.300", "0.030, 0.300", "0.040, 0.300");
                }
            }
        }
    }
}
