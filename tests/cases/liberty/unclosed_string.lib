/* ----------------------------------------------------------------------------
 * unclosed_string.lib  String without its closing quote
 * ---------------------------------------------------------------------------- */
library ("unclosed_string") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        cell_footprint : "sky130_fd_sc_hd__inv;
    }
}
