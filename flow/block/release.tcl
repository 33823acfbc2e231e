# ----------------------------------------------------------------------------
# release.tcl  Clear dont_touch ahead of the power grid
# ----------------------------------------------------------------------------
# global_connect skips dont_touch instances, which would leave the library's
# cells off the rails. Nothing is resized in the power-grid stage, and
# keep.tcl marks them again after it.

foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 0
}
