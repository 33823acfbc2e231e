/* ----------------------------------------------------------------------------
 * garbled.lib  Library cut off inside a table
 * ---------------------------------------------------------------------------- */
library ("garbled") {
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
                    values("0.040, 0.080", "0.060, 0.120");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.030, 0.070", "0.050, 0.090");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.05, 0.15");
                    index_2("0.004, 0.012");
                    values("0.030, 0.0
