/* ----------------------------------------------------------------------------
 * missing_semicolon.lib  Simple attribute without its semicolon
 * ---------------------------------------------------------------------------- */
library ("missing_semicolon") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        area : 3.7536000000
        pin ("A") {
            direction : "input";
        }
    }
}
