/* ----------------------------------------------------------------------------
 * tables.lib  Timing tables with faults in their values
 * ---------------------------------------------------------------------------- */
library ("tables") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.04");
                    index_2("0.001, 0.002, 0.004");
                    values("0.010, 0.011, 0.012", \
                        "0.020, 0.021", \
                        "0.030, 0.031, 0.032");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.04");
                    index_2("0.001, 0.002, 0.004");
                    values("0.010, 0.011, 0.012", \
                        "0.020, 0.021, 0.02x2", \
                        "0.030, 0.031, 0.032");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.04, 0.08");
                    index_2("0.001, 0.002, 0.004");
                    values("0.010, 0.011, 0.012", \
                        "0.020, 0.021, 0.022", \
                        "0.030, 0.031, 0.032");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.02, 0.04");
                    index_2("0.001, 0.002, 0.004");
                    values("0.010, 0.011, 0.012", \
                        "0.020, 0.021, 0.022", \
                        "0.030, 0.031, 0.032");
                }
            }
        }
    }
}
