# ----------------------------------------------------------------------------
# int1.tcl  first integrator layout, batch Magic
# ----------------------------------------------------------------------------
# Nets run east-west on Metal3 tracks. Pins reach them north-south on Metal2,
# or on Metal4 from the capacitors, so no two wires of one layer cross.

set root   [file dirname [file dirname [file normalize [info script]]]]
set gdsdir $root/build/gds

drc off
units microns
snap internal

# ----------------------------------------------------------------------------
# drawing primitives
# ----------------------------------------------------------------------------
set pitch 0.6

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
               [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# A cut with its two metals. Metal2 and Metal4 pads run north-south and the
# odd metals east-west, so a pad is never wider than the wire it ends, which
# keeps notches out of the tracks.
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}
array set upright {metal1 0 metal2 1 metal3 0 metal4 1 metal5 0}

proc via {cut x y} {
    global below above upright
    foreach layer [list $below($cut) $above($cut)] {
        set dx [expr {$upright($layer) ? 0.1 : 0.15}]
        set dy [expr {$upright($layer) ? 0.15 : 0.1}]
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name index layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# placement and geometry of subcells
# ----------------------------------------------------------------------------
# Each placed instance records its offset, so child coordinates can be moved
# into the parent. Generated devices are read for their terminal labels and
# for FIXED_BBOX, the centre line of their guard ring.

proc edit {cell} {
    global editing claims
    array unset claims
    set editing $cell
    load $cell
}

proc bounds {cell} {
    global editing
    load $cell
    select top cell
    set values [box values]
    load $editing
    return $values
}

# An instance placed with its lower left corner at x y, optionally upside
# down. The offset holds dx, dy and the sign of y.
proc place {instance cell x y {flip 0}} {
    global offset
    lassign [bounds $cell] x0 y0 x1 y1
    box values $x $y $x $y
    getcell $cell
    identify $instance
    if {$flip} {
        select cell $instance
        upsidedown
        select cell $instance
        lassign [box values] - - - top
        set offset($instance) [list [expr {$x - $x0}] [expr {$top + $y0}] -1]
    } else {
        set offset($instance) [list [expr {$x - $x0}] [expr {$y - $y0}] 1]
    }
}

proc labelat {cell name} {
    global editing
    load $cell
    box values 0 0 0 0
    findlabel $name
    set values [box values]
    load $editing
    return [lrange $values 0 1]
}

proc moved {instance point} {
    global offset
    lassign $offset($instance) dx dy sign
    return [list [expr {[lindex $point 0] + $dx}] [expr {$sign * [lindex $point 1] + $dy}]]
}

# A MOS from the kit's generator with its guard ring. The gate leaves from
# its lower contact row, the diffusion columns go up on Metal2. Returns the
# terminals in the parent: column x, centre y, lower gate contact, ring.
proc mos {instance type x y width length fingers} {
    global offset editing
    box values $x $y $x $y
    magic::gencell sg13g2::$type $instance w $width l $length nf $fingers \
        guard 1 viagate 0 conn_gates [expr {$fingers > 1}]
    set cell [instance list celldef $instance]
    set placed [box values]
    set inner [bounds $cell]
    set offset($instance) [list [expr {[lindex $placed 0] - [lindex $inner 0]}] \
                                [expr {[lindex $placed 1] - [lindex $inner 1]}] 1]

    load $cell
    set ring [property FIXED_BBOX]
    load $editing

    if {$fingers == 1} {
        set first [labelat $cell D]
        set step  [expr {[lindex [labelat $cell S] 0] - [lindex $first 0]}]
        set gate  [labelat $cell G]
    } else {
        set first [labelat $cell D0]
        set step  [expr {[lindex [labelat $cell S1] 0] - [lindex $first 0]}]
        set gate  [labelat $cell G]
    }
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [moved $instance [list [expr {[lindex $first 0] + $k * $step}] [lindex $first 1]]]
        lappend columns [lindex $column 0]
    }
    set centre [lindex [moved $instance $first] 1]
    set gate [moved $instance $gate]
    if {$fingers == 1} {
        # the unused upper gate contact alone is under Metal1's minimum area
        lassign $gate gx gy
        set gy [expr {max($gy, 2 * $centre - $gy)}]
        rect metal1 [expr {$gx - 0.215}] [expr {$gy - 0.11}] [expr {$gx + 0.215}] [expr {$gy + 0.11}]
    }
    if {[lindex $gate 1] > $centre} {
        lset gate 1 [expr {2 * $centre - [lindex $gate 1]}]
    }
    set ringlo [moved $instance [lrange $ring 0 1]]
    set ringhi [moved $instance [lrange $ring 2 3]]
    return [dict create columns $columns \
                centre $centre \
                gate $gate ringlo $ringlo ringhi $ringhi]
}

# Guard ring tapped at its lower right corner, clear of the gate wiring.
proc ringtap {device ybottom} {
    lassign [dict get $device ringhi] x
    lassign [dict get $device ringlo] - y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    vwire metal2 $x $ybottom $y
    return $x
}

# The gate contact row is too thin for a via, so it is widened by 0.03 um
# each way, which leaves exactly the Metal1 space to the ring and columns
# and brings a single contact over Metal1's minimum area.
# The Metal2 pad is no wider than the cut, to keep clear of the columns.
proc gatedown {device ybottom} {
    lassign [dict get $device gate] x y
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.11}] [expr {$x + 0.215}] [expr {$y + 0.11}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    vwire metal2 $x $ybottom $y
    return $x
}

# ----------------------------------------------------------------------------
# tracks
# ----------------------------------------------------------------------------
# A channel is a set of Metal3 tracks, one a net. Drops land on a track with
# a via and are remembered, so that each track is drawn just as long as its
# drops need. A net given as name:width gets a wider track.

proc channel {name y0 nets} {
    global tracks pitch
    set tracks($name) {}
    set y $y0
    foreach entry $nets {
        lassign [split $entry :] net width
        if {$width eq ""} { set width 0.2 }
        set extra [expr {$width - 0.2}]
        set y [expr {$y + $extra / 2.0}]
        dict set tracks($name) $net [list $y {} $width]
        set y [expr {$y + $pitch + $extra / 2.0}]
    }
    return $y
}

proc tracky {name net} {
    global tracks
    return [lindex [dict get $tracks($name) $net] 0]
}

proc land {name net x} {
    global tracks
    lassign [dict get $tracks($name) $net] y xs width
    dict set tracks($name) $net [list $y [concat $xs $x] $width]
    return $y
}

# Metal2 from y up or down to the track
proc drop {name net x y} {
    set ty [land $name $net $x]
    claim metal2 $net $x $y $ty
    vwire metal2 $x $y $ty
    via via2 $x $ty
}

# A supply drop 1 um wide with four cuts at the track
proc widedrop {name net x y} {
    set ty [land $name $net $x]
    claim metal2 $net [expr {$x - 0.4}] $y $ty
    claim metal2 $net [expr {$x + 0.4}] $y $ty
    vwire metal2 $x $y [expr {$ty < $y ? $ty - 0.5 : $ty + 0.5}] 1.0
    foreach dx {-0.21 0.21} {
        foreach dy {-0.21 0.21} {
            rect via2 [expr {$x + $dx - 0.1}] [expr {$ty + $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$ty + $dy + 0.1}]
        }
    }
}

# Metal4 from a capacitor down to the track
proc drop4 {name net x y} {
    set ty [land $name $net $x]
    claim metal4 $net $x $y $ty
    vwire metal4 $x $y $ty
    via via3 $x $ty
}

# Drops of different nets must not meet; a clash stops the script, so that
# no GDS is written.
proc claim {layer net x y0 y1} {
    global claims
    set lo [expr {min($y0, $y1) - 0.4}]
    set hi [expr {max($y0, $y1) + 0.4}]
    if {[info exists claims($layer)]} {
        foreach {other ox olo ohi} $claims($layer) {
            if {$other ne $net && abs($x - $ox) < 0.45 && $lo < $ohi && $olo < $hi} {
                error "$layer drops of $net and $other meet at x = $x"
            }
        }
    }
    lappend claims($layer) $net $x $lo $hi
}

proc drawtracks {name} {
    global tracks
    dict for {net entry} $tracks($name) {
        lassign $entry y xs width
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.15 - $width / 2.0}]
        set x1 [expr {max([lindex $xs end] + 0.15 + $width / 2.0, $x0 + 1.0)}]
        hwire metal3 $y $x0 $x1 $width
    }
}

proc trackends {name net} {
    global tracks
    set xs [lsort -real [lindex [dict get $tracks($name) $net] 1]]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# ----------------------------------------------------------------------------
# tgate
# ----------------------------------------------------------------------------
edit tgate
set n [mos xn sg13_hv_nmos 0 0 3 0.45 2]
set nright [lindex [dict get $n ringhi] 0]
set p [mos xp sg13_hv_pmos [expr {$nright + 2.6}] 0 4 0.4 4]

set top    [expr {max([lindex [dict get $n ringhi] 1], [lindex [dict get $p ringhi] 1]) + 0.6}]
set bottom [expr {min([lindex [dict get $n ringlo] 1], [lindex [dict get $p ringlo] 1]) - 0.6}]
set ya [expr {$top + 0.3}]
set yb [expr {$ya + $pitch}]
set tgate_top [expr {$yb + 0.6}]

foreach device [list $n $p] {
    set k 0
    foreach x [dict get $device columns] {
        set y [expr {$k % 2 ? $yb : $ya}]
        vwire metal2 $x [dict get $device centre] $y
        via via2 $x $y
        lappend sides([expr {$k % 2 ? "b" : "a"}]) $x
        incr k
    }
}
foreach net {a b} y [list $ya $yb] {
    set xs [lsort -real $sides($net)]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
}
set tgate_pins(a) [lindex [lsort -real $sides(a)] 0]
set tgate_pins(b) [lindex [lsort -real $sides(b)] end]
vwire metal2 $tgate_pins(a) $ya $tgate_top
vwire metal2 $tgate_pins(b) $yb $tgate_top

set tgate_pins(en)   [gatedown $n $bottom]
set tgate_pins(avss) [ringtap  $n $bottom]
set tgate_pins(enb)  [gatedown $p $bottom]
set tgate_pins(avdd) [ringtap  $p $bottom]

set index 1
foreach net {a b} { pin $net $index metal2 $tgate_pins($net) [expr {$tgate_top - 0.1}]; incr index }
foreach net {en enb avdd avss} { pin $net $index metal2 $tgate_pins($net) [expr {$bottom + 0.1}]; incr index }
set tgate_bottom $bottom

# ----------------------------------------------------------------------------
# capacitors
# ----------------------------------------------------------------------------
# The bottom plate (Metal5) leaves through a tab and a via to Metal4. The top
# plate leaves on a TopMetal1 tab to a TopVia1 on its own Metal5 island, well
# clear of the MIM edge. Both tabs point down; the procedure returns the two
# Metal4 landings, the centre and the outline. A dummy gets its plates
# shorted on Metal5 in place of the landings.
proc mim {instance side x y {bottomx -1.5} {topx 1.5} {dummy 0}} {
    box values $x $y $x $y
    magic::gencell sg13g2::cap_cmim $instance w $side l $side
    lassign [box values] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set plate [expr {$side / 2.0 + 0.6}]
    set inner [expr {$side / 2.0 - 0.2}]
    set edge  [expr {$cy - $plate}]

    set xb [expr {$cx + $bottomx}]
    set yb [expr {$edge - 1.0}]
    rect metal5 [expr {$xb - 0.3}] [expr {$yb - 0.15}] [expr {$xb + 0.3}] $edge

    set xt [expr {$cx + $topx}]
    set yt [expr {$edge - 1.6}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yt - 0.73}] [expr {$xt + 0.82}] [expr {$cy - $inner}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]

    if {$dummy} {
        rect metal5 [expr {$xb - 0.3}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] $edge
    } else {
        via via4 $xb $yb
        via via4 $xt $yt
    }
    return [dict create bottom [list $xb $yb] top [list $xt $yt] \
                centre [list $cx $cy] box [list $x0 $y0 $x1 $y1]]
}

# ----------------------------------------------------------------------------
# cmfb
# ----------------------------------------------------------------------------
edit cmfb

set cmfb_devices {
    xnap  n topp  phia  vcm    xnan  n topn  phia  vcm
    xnbp  n botp  phia  vbc    xnbn  n botn  phia  vbc
    xnop  n topp  phib  outp   xnon  n topn  phib  outn
    xncp  n botp  phib  cmc    xncn  n botn  phib  cmc
    xnrap n toprp phia  midp   xnran n toprn phia  midn
    xnrtp n midp  rst   vcm    xnrtn n midn  rst   vcm
    xnrbp n botrp phia  midb   xnrbn n botrn phia  midb
    xnrbs n midb  rst   vbc
    xnrop n toprp phib  outp   xnron n toprn phib  outn
    xnrcp n botrp phib  cmc    xnrcn n botrn phib  cmc
    xpap  p topp  phiab vcm    xpan  p topn  phiab vcm
    xpop  p topp  phibb outp   xpon  p topn  phibb outn
    xprap p toprp phiab midp   xpran p toprn phiab midn
    xprtp p midp  rstb  vcm    xprtn p midn  rstb  vcm
    xprop p toprp phibb outp   xpron p toprn phibb outn
}

set north_nets {outp outn cmc vcm vbc topp topn botp botn toprp toprn botrp botrn midp midn midb}
set south_nets {phia phiab phib phibb rst rstb avdd avss}

# devices in one row, rings on y = 0
set x 0
set previous n
set placed {}
foreach {name kind drain gate source} $cmfb_devices {
    if {$kind ne $previous} { set x [expr {$x + 1.6}] }
    if {$kind eq "n"} {
        set device [mos $name sg13_hv_nmos $x 0 1 0.45 1]
    } else {
        set device [mos $name sg13_hv_pmos $x 0 2 0.45 1]
    }
    lappend placed $device $kind $drain $gate $source
    set x [expr {[lindex [dict get $device ringhi] 0] + 1.0}]
    set previous $kind
}
set row_end $x

set ceiling 0
foreach {device kind drain gate source} $placed {
    set ceiling [expr {max($ceiling, [lindex [dict get $device ringhi] 1])}]
}
set north_base [expr {$ceiling + 1.0}]
set north_top  [channel north $north_base $north_nets]
set south_base [expr {-1.0 - [llength $south_nets] * $pitch}]
channel south $south_base $south_nets
set cmfb_bottom [expr {$south_base - 1.0}]

foreach {device kind drain gate source} $placed {
    lassign [dict get $device columns] xd xs
    set yc [dict get $device centre]
    drop north $drain  $xd $yc
    drop north $source $xs $yc
    drop south $gate [gatedown $device [tracky south $gate]] [tracky south $gate]
    set tap [expr {$kind eq "n" ? "avss" : "avdd"}]
    drop south $tap [ringtap $device [tracky south $tap]] [tracky south $tap]
}

# capacitors over the north tracks
set x 0
set cmfb_top [expr {$north_top + 1.0}]
set ycap [expr {$north_top + 3.5}]
foreach {name side top bottom} {
    xccp 8.2 outp  cmc   xccn 8.2 outn  cmc
    xcsp 5.8 topp  botp  xcsn 5.8 topn  botn
    xcrp 11.5 toprp botrp xcrn 11.5 toprn botrn
} {
    set cap [mim $name $side $x $ycap]
    lassign [dict get $cap bottom] xb yb
    lassign [dict get $cap top] xt yt
    drop4 north $bottom $xb $yb
    drop4 north $top    $xt $yt
    set x [expr {[lindex [dict get $cap box] 2] + 2.0}]
    set cmfb_top [expr {max([lindex [dict get $cap box] 3] + 1.0, $cmfb_top)}]
}

# pins: outer nets rise east of the row, clocks and supplies fall west of it
set index 1
set x [expr {$row_end + 1.0}]
foreach net {outp outn cmc vcm vbc} {
    drop north $net $x $cmfb_top
    pin $net $index metal2 $x [expr {$cmfb_top - 0.1}]
    set cmfb_pins($net) $x
    set x [expr {$x + 0.8}]
    incr index
}
set x -1.0
foreach net {phia phiab phib phibb rst rstb avdd avss} {
    drop south $net $x $cmfb_bottom
    pin $net $index metal2 $x [expr {$cmfb_bottom + 0.1}]
    set cmfb_pins($net) $x
    set x [expr {$x - 0.8}]
    incr index
}
drawtracks north
drawtracks south

# ----------------------------------------------------------------------------
# int1
# ----------------------------------------------------------------------------
# The switches and the CMFB stand in a row between the clock tracks below
# and the signal tracks above. Over the signal tracks sit the capacitor
# array and ota1, the latter upside down so that its ports face the tracks.
source $root/layout/ota1.tcl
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

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
file mkdir $gdsdir
foreach cell {tgate cmfb ota1 int1} {
    load $cell
    gds write $gdsdir/$cell.gds
}
quit -noprompt
