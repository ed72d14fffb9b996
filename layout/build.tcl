# ----------------------------------------------------------------------------
# build.tcl  every drawn cell, batch Magic
# ----------------------------------------------------------------------------
# Each cell script draws one cell with the procedures of lib.tcl; a cell
# that holds others is drawn after them, and every cell is written to GDS.
set root   [file dirname [file dirname [file normalize [info script]]]]
set gdsdir $root/build/gds

source $root/layout/lib.tcl
source $root/layout/tgate.tcl
source $root/layout/cmfb.tcl
source $root/layout/ota1.tcl
source $root/layout/int1.tcl

file mkdir $gdsdir
foreach cell {tgate cmfb ota1 int1} {
    load $cell
    gds write $gdsdir/$cell.gds
}
quit -noprompt
