/* ----------------------------------------------------------------------------
 * unquoted_function.lib  Function written without quotes
 * ---------------------------------------------------------------------------- */
library ("unquoted_function") {
    time_unit : "1ns";
    cell ("ha_inv_1") {
        pin ("Y") {
            direction : "output";
            function : !A;
        }
    }
}
