/* ----------------------------------------------------------------------------
 * no_library.lib  Cell group outside a library
 * ---------------------------------------------------------------------------- */
cell ("ha_inv_1") {
    area : 3.7536000000;
}
