/* ----------------------------------------------------------------------------
 * text_after_library.lib  Closing brace after the library group
 * ---------------------------------------------------------------------------- */
library ("text_after_library") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        area : 3.7536000000;
    }
}
}
