# ----------------------------------------------------------------------------
# stream.tcl  Write GDS and LEF from one generated .mag
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       magic/stream.tcl CELL BUILD

set cell  [lindex $argv end-1]
set build [lindex $argv end]

# read
if {![file exists $build/layout/$cell.mag]} {
    puts stderr "stream: no $build/layout/$cell.mag"
    exit 1
}
load $build/layout/$cell -silent

# stream
file mkdir $build/gds $build/lef
gds write $build/gds/$cell.gds
lef write $build/lef/$cell.lef
quit -noprompt
