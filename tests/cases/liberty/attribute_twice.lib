/* ----------------------------------------------------------------------------
 * attribute_twice.lib  Cell that gives its area twice
 * ---------------------------------------------------------------------------- */
library ("attribute_twice") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        area : 3.7536000000;
        area : 4.0000000000;
    }
}
