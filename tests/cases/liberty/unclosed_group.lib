/* ----------------------------------------------------------------------------
 * unclosed_group.lib  Cell group that is never closed
 * ---------------------------------------------------------------------------- */
library ("unclosed") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
}
