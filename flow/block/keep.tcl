# ----------------------------------------------------------------------------
# keep.tcl  Mark the library's instances dont_touch
# ----------------------------------------------------------------------------

set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $::env(HAZEL_CELLS) [[$inst getMaster] getName]] >= 0} {
    $inst setDoNotTouch 1
    incr kept
  }
}
if {$kept == 0} {
  puts "keep: no instance of $::env(HAZEL_CELLS)"
  exit 1
}
puts "keep: $kept instances dont_touch"
