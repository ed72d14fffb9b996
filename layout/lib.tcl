# ----------------------------------------------------------------------------
# lib.tcl  drawing procedures of the cell scripts, batch Magic
# ----------------------------------------------------------------------------
# Nets run east-west on Metal3 tracks. Pins reach them north-south on Metal2,
# or on Metal4 from the capacitors, so no two wires of one layer cross.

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

