/* ----------------------------------------------------------------------------
 * unclosed_comment.lib  Comment that runs to the end of the file
 * ---------------------------------------------------------------------------- */
library ("unclosed_comment") {
    time_unit : "1ns";
    /* Wire load tables
    cell ("ha_inv_1") {
        area : 3.7536000000;
    }
}
