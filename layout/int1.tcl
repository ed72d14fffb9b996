# ----------------------------------------------------------------------------
# int1.tcl  first integrator, batch Magic
# ----------------------------------------------------------------------------
# Sourced by build.tcl after the tgate, cmfb and ota1 cells are drawn.
# The switches and the CMFB stand in a row between the clock tracks below
# and the signal tracks above. Over the signal tracks sit the capacitor
# array and ota1, the latter upside down so that its ports face the tracks.
edit int1

set south_nets {phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb avdd avss}
set signal_nets {inp inn vrefp vrefn vcm topp botp topn botn sump sumn outp outn cmc vbc ib pd pdb avdd:1.0 avss:1.0}

# switches: instance, a, b, en, enb
set switches {
    xs1bp botp inp   phi1d phi1db   xsrpp botp vrefp selp  selpb
    xsrnp botp vrefn seln  selnb    xs1tp topp vcm   phi1  phi1b
    xs2tp topp sumn  phi2  phi2b    xrstp sumn outp  rst   rstb
    xrstn sump outn  rst   rstb     xs2tn topn sump  phi2  phi2b
    xs1tn topn vcm   phi1  phi1b    xsrnn botn vrefp seln  selnb
    xsrpn botn vrefn selp  selpb    xs1bn botn inn   phi1d phi1db
}

# ---------------------------------------------------------------- row -------
set x 0
set risers {}
set fallers {}
lassign [bounds tgate] tx0 - tx1
foreach {name a b en enb} $switches {
    place $name tgate $x 0
    set ytop    [lindex [moved $name [list 0 $tgate_top]] 1]
    set ybottom [lindex [moved $name [list 0 $tgate_bottom]] 1]
    foreach {net port} [list $a a $b b] {
        lappend risers $net [lindex [moved $name [list $tgate_pins($port) 0]] 0] $ytop
    }
    foreach {net port} [list $en en $enb enb avdd avdd avss avss] {
        lappend fallers $net [lindex [moved $name [list $tgate_pins($port) 0]] 0] $ybottom
    }
    set x [expr {$x + $tx1 - $tx0 + 1.0}]
}

set x [expr {$x + 2.0}]
place xcmfb cmfb $x 0
set ytop    [lindex [moved xcmfb [list 0 $cmfb_top]] 1]
set ybottom [lindex [moved xcmfb [list 0 $cmfb_bottom]] 1]
foreach net {outp outn cmc vcm vbc} {
    lappend risers $net [lindex [moved xcmfb [list $cmfb_pins($net) 0]] 0] $ytop
}
foreach {port net} {phia phi1 phiab phi1b phib phi2 phibb phi2b rst rst rstb rstb avdd avdd avss avss} {
    lappend fallers $net [lindex [moved xcmfb [list $cmfb_pins($port) 0]] 0] $ybottom
}

# ------------------------------------------------------------- tracks -------
set ceiling 0
foreach {net px py} $risers { set ceiling [expr {max($ceiling, $py)}] }
set signal_top [channel signal [expr {$ceiling + 1.0}] $signal_nets]
channel south [expr {-1.0 - [llength $south_nets] * $pitch}] $south_nets

foreach {net px py} $risers  { drop signal $net $px $py }
foreach {net px py} $fallers { drop south  $net $px $py }

# both channels carry the supplies, joined west of the row
set x -2.0
foreach net {avdd avss} {
    set ys [tracky south $net]
    drop signal $net $x $ys
    land south $net $x
    via via2 $x $ys
    set x [expr {$x - 0.8}]
}

# ------------------------------------------------------- capacitor array ----
# Cs1 and Cint1 in two rows of five with a ring of dummies round them, so
# each Cint1 set has its centroid on the array centre. Row 1 lands its plates
# 1.5 um either side of the unit centre and row 2 4.5 um, because row 2's
# Metal4 passes under row 1.
set unit     18.3
set span     [expr {$unit + 1.2}]
set xpitch   [expr {$span + 2.0}]
set ypitch   [expr {$span + 3.5}]
set array_y0 [expr {$signal_top + 4.0}]
set units {
    3 {d d d d d d d}
    2 {d cin cip csn cip cin d}
    1 {d cip cin csp cin cip d}
    0 {d d d d d d d}
}
array set plates {
    cip {sumn outp} cin {sump outn} csp {topp botp} csn {topn botn}
}
foreach {row kinds} $units {
    set column 0
    foreach kind $kinds {
        set x [expr {$column * $xpitch}]
        set y [expr {$array_y0 + $row * $ypitch}]
        set name "xc${row}${column}"
        if {$kind eq "d"} {
            set cap [mim $name $unit $x $y -1.5 1.5 1]
            set dummy($row,$column) $cap
        } else {
            set shift [expr {$row == 1 ? 1.5 : 4.5}]
            set cap [mim $name $unit $x $y -$shift $shift]
            lassign $plates($kind) top bottom
            drop4 signal $bottom {*}[dict get $cap bottom]
            drop4 signal $top    {*}[dict get $cap top]
        }
        set array_x1 [lindex [dict get $cap box] 2]
        incr column
    }
}

# dummies joined round the ring on Metal5 and tied to avss from row 0
foreach key [array names dummy] {
    lassign [split $key ,] row column
    lassign [dict get $dummy($key) centre] cx cy
    set half [expr {$span / 2.0}]
    if {[info exists dummy($row,[expr {$column + 1}])]} {
        rect metal5 [expr {$cx + $half}] [expr {$cy - 0.5}] [expr {$cx + $half + 2.0}] [expr {$cy + 0.5}]
    }
    if {[info exists dummy([expr {$row + 1}],$column)]} {
        rect metal5 [expr {$cx - 0.5}] [expr {$cy + $half}] [expr {$cx + 0.5}] [expr {$cy + $half + 3.5}]
    }
}
lassign [dict get $dummy(0,0) top] xt yt
lassign [dict get $dummy(0,0) centre] cx
via via4 $cx $yt
drop4 signal avss $cx $yt

# ---------------------------------------------------------------- ota1 ------
lassign [bounds ota1] ox0 oy0 ox1 oy1
place xota ota1 [expr {$array_x1 + 6.0}] [expr {$signal_top + 3.0}] 1
lassign [moved xota [list $ox0 $oy0]] ota_x0
lassign [moved xota [list $ox1 $oy1]] ota_x1

proc otapin {name} {
    global editing
    load ota1
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    load $editing
    return [moved xota [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]]
}

foreach {port net} {cmc cmc vbc vbc ib ib pd pd pdb pdb} {
    drop signal $net {*}[otapin $port]
}

# Side ports turn down just outside the OTA. The one nearer the tracks takes
# the inner lane, so that no stub crosses another port's lane.
foreach {side ports} {west {inp sump inn sumn} east {outp outp outn outn}} {
    set pins {}
    foreach {port net} $ports { lappend pins [list $net {*}[otapin $port]] }
    set step [expr {$side eq "west" ? -1.0 : 1.0}]
    set lane [expr {($side eq "west" ? $ota_x0 : $ota_x1) + $step}]
    foreach pin [lsort -real -index 2 $pins] {
        lassign $pin net px py
        hwire metal2 $py $px [expr {$lane + $step * 0.1}]
        drop signal $net $lane [expr {$py + 0.1}]
        set lane [expr {$lane + $step}]
    }
}

# The OTA's supply current (about 0.4 mA) leaves its rails east of the side
# lanes through nine cuts and 1 um of Metal2 to wide supply tracks.
set tap [expr {$ota_x1 + 4.0}]
foreach net {avdd avss} {
    lassign [otapin $net] px py
    rect metal1 [expr {$ota_x1 - 0.5}] [expr {$py - 0.8}] [expr {$tap + 0.6}] [expr {$py + 0.8}]
    rect metal2 [expr {$tap - 0.6}] [expr {$py - 0.6}] [expr {$tap + 0.6}] [expr {$py + 0.6}]
    foreach dx {-0.41 0 0.41} {
        foreach dy {-0.41 0 0.41} {
            set cx [expr {$tap + $dx}]
            set cy [expr {$py + $dy}]
            rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
        }
    }
    widedrop signal $net $tap $py
    set tap [expr {$tap + 1.6}]
}

# phi2d and phi2db are ports of int1 that no device of it uses
foreach net {phi2d phi2db} {
    land south $net -6.0
    land south $net -3.0
}

drawtracks signal
drawtracks south

# -------------------------------------------------------------- ports -------
set index 1
foreach net {inp inn vrefp vrefn vcm outp outn} {
    pin $net $index metal3 [lindex [trackends signal $net] 0] [tracky signal $net]
    incr index
}
foreach net {phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb} {
    pin $net $index metal3 [lindex [trackends south $net] 0] [tracky south $net]
    incr index
}
foreach net {ib pd pdb} {
    pin $net $index metal3 [lindex [trackends signal $net] 0] [tracky signal $net]
    incr index
}
foreach net {avdd avss} {
    pin $net $index metal3 [lindex [trackends signal $net] 0] [tracky signal $net]
    incr index
}
