# ----------------------------------------------------------------------------
# ota1.tcl  folded-cascode OTA of the first integrator
# ----------------------------------------------------------------------------
namespace eval ota1 {
    variable devices [dict create]
    variable width   84.5
    variable height  56.6
}

# ---------------------------------------------------------------- drawing ---
proc ota1::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] \
               [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Straight wire between two points, carried 0.15 past each end so that a via
# at either end has its endcap.
proc ota1::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.15}] \
                    [expr {$x1 + $half}] [expr {max($y1, $y2) + 0.15}]
    } else {
        rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y1 - $half}] \
                    [expr {max($x1, $x2) + 0.15}] [expr {$y1 + $half}]
    }
}

proc ota1::via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---------------------------------------------------------------- devices ---
# Device centred at (x, y), w being the width of one finger. The generator
# puts the lower-left corner of the cell's boundary at the box, not its centre,
# so the box is moved back by half the boundary.
proc ota1::place {name type x y w l nf args} {
    variable devices
    set pitch [expr {$l + 0.38}]
    set halfx [expr {$nf * $pitch / 2.0 + 0.51}]
    set halfy [expr {$w / 2.0 + 0.59}]
    box values [format %.3fum [expr {$x - $halfx}]] [format %.3fum [expr {$y - $halfy}]] \
               [format %.3fum [expr {$x - $halfx}]] [format %.3fum [expr {$y - $halfy}]]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 viagate 0 {*}$args
    dict set devices $name [list $x $y $w $pitch $nf]
}

# x of diffusion i (0 is the west end)
proc ota1::diffusion {name i} {
    lassign [dict get $ota1::devices $name] x y w pitch nf
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# x of gate finger k
proc ota1::finger {name k} {
    lassign [dict get $ota1::devices $name] x y w pitch nf
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

# ---------------------------------------------------------------- wiring ----
# Metal3 strap at y over the listed diffusions, carried on to the extra x values
proc ota1::strap {name diffusions y args} {
    set positions $args
    foreach i $diffusions {
        set x [diffusion $name $i]
        via 2 $x $y
        lappend positions $x
    }
    wire metal3 [tcl::mathfunc::min {*}$positions] $y [tcl::mathfunc::max {*}$positions] $y
}

# Metal2 from the end of a diffusion's strip out to y, with a via there
proc ota1::drop {name i y level} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [diffusion $name $i]
    set inside [expr {$y > $cy ? $cy + $w / 2.0 - 0.33 : $cy - $w / 2.0 + 0.33}]
    wire metal2 $x $inside $x $y 0.2
    via $level $x $y
}

# Gate contact of finger k on side n or s, Metal2 out to y and a via2 there
proc ota1::gate {name k side y} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [finger $name $k]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set contact [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
    rect metal1 [expr {$x - 0.145}] [expr {$contact - 0.105}] \
                [expr {$x + 0.145}] [expr {$contact + 0.105}]
    via 1 $x $contact
    wire metal2 $x $contact $x $y 0.2
    via 2 $x $y
}

# Widen each finger's own gate contacts, which are under the Metal1 minimum area
proc ota1::pads {name} {
    lassign [dict get $ota1::devices $name] cx cy w pitch nf
    for {set k 0} {$k < $nf} {incr k} {
        set x [finger $name $k]
        foreach sign {1 -1} {
            set y [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
            rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
        }
    }
}

# y of the gate line just outside the active area
proc ota1::gate_line {name side} {
    lassign [dict get $ota1::devices $name] cx cy w
    return [expr {$side eq "n" ? $cy + $w / 2.0 + 0.65 : $cy - $w / 2.0 - 0.65}]
}

# Metal1 from an end diffusion across to the guard ring beside it
proc ota1::bridge {name i} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [diffusion $name $i]
    set sign [expr {$i == 0 ? -1 : 1}]
    set half [expr {min(0.3, $w / 2.0 - 0.1)}]
    set outer [expr {$x + $sign * 0.59}]
    set inner [expr {$x - $sign * 0.15}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$cy - $half}] \
                [expr {max($inner, $outer)}] [expr {$cy + $half}]
}

# Metal1 from the guard ring at x out to y
proc ota1::tie {name x y} {
    lassign [dict get $ota1::devices $name] cx cy w
    set ring [expr {$y > $cy ? $cy + $w / 2.0 + 0.51 : $cy - $w / 2.0 - 0.51}]
    rect metal1 [expr {$x - 0.15}] [expr {min($ring, $y)}] \
                [expr {$x + 0.15}] [expr {max($ring, $y)}]
}

# y of the middle of the guard ring's Metal1 on side n or s
proc ota1::ring {name side} {
    lassign [dict get $ota1::devices $name] cx cy w
    return [expr {$side eq "n" ? $cy + $w / 2.0 + 0.59 : $cy - $w / 2.0 - 0.59}]
}

# Metal4 riser at x with a via3 at each y
proc ota1::riser {x args} {
    wire metal4 $x [tcl::mathfunc::min {*}$args] $x [tcl::mathfunc::max {*}$args]
    foreach y $args {
        via 3 $x $y
    }
}

proc ota1::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The drawing runs in a procedure so that its names stay local, because
# int1.tcl sources this file and has globals of the same names.
proc ota1::draw {} {
    variable width
    variable height
    variable devices

    # rows from the top, and the axis of the mirrored pairs
    set axis   46.0
    set row(1) 48.66
    set row(2) 35.06
    set row(3) 19.2
    set row(4) 6.61

    # channel tracks
    set track(vbc)  11.1
    set track(cmc)  11.8
    set track(pd)   12.5
    set track(outp) 25.7
    set track(outn) 26.4
    set track(vcp)  27.3
    set track(inn)  28.3
    set track(ib)   42.1
    set track(pdb)  42.8

    # rails, and the column of each north port
    set rail(avss)  0.8
    set rail(avdd)  [expr {$height - 0.8}]
    set port_level  [expr {$height - 2.1}]
    set column(vbc) 0.9
    set column(cmc) 1.7
    set column(pd)  2.5
    set column(ib)  3.3
    set column(pdb) 4.1
    set column(vcn) 4.9

    # name     type          x       y        w   l    nf  options
    foreach {name type x y w l nf options} [list \
        xpb    sg13_hv_pmos   7.47  $row(1)  8   1     1  {} \
        xpbn   sg13_hv_pmos  11.41  $row(1)  8   1     1  {} \
        xpcn   sg13_hv_pmos  15.35  $row(1)  8   1     1  {} \
        xpsn   sg13_hv_pmos  25.5   $row(1)  8   1    10  {conn_gates 1} \
        xptail sg13_hv_pmos  46.0   $row(1)  8   1    16  {conn_gates 1} \
        xpsp   sg13_hv_pmos  66.5   $row(1)  8   1    10  {conn_gates 1} \
        xpcp   sg13_hv_pmos   8.97  $row(2)  2   1     1  {} \
        xpdib  sg13_hv_pmos  12.635 $row(2)  2   0.45  1  {} \
        xpdcp  sg13_hv_pmos  16.025 $row(2)  2   0.45  1  {} \
        xpkn   sg13_hv_pmos  31.5   $row(2) 10   0.5   4  {conn_gates 1} \
        xpin   sg13_hv_pmos  46.0   $row(2) 10   0.5  14  {} \
        xpkp   sg13_hv_pmos  60.5   $row(2) 10   0.5   4  {conn_gates 1} \
        xpdbc  sg13_hv_nmos   7.35  $row(3)  1   0.45  1  {} \
        xpdcn  sg13_hv_nmos  11.33  $row(3)  1   0.45  1  {} \
        xpdcm  sg13_hv_nmos  15.33  $row(3)  1   0.45  1  {} \
        xnvcn  sg13_hv_nmos  20.09  $row(3)  1   2     1  {} \
        xnbc   sg13_hv_nmos  25.13  $row(3)  4   1     1  {} \
        xnb    sg13_hv_nmos  29.92  $row(3)  6   1.5   1  {} \
        xnbcp  sg13_hv_nmos  34.96  $row(3)  6   1.5   1  {} \
        xnkn   sg13_hv_nmos  42.31  $row(3) 10   1     4  {conn_gates 1} \
        xnkp   sg13_hv_nmos  49.69  $row(3) 10   1     4  {conn_gates 1} \
        xncn   sg13_hv_nmos  17.83  $row(4)  6   1.5   9  {conn_gates 1} \
        xnfn   sg13_hv_nmos  36.61  $row(4)  6   1.5   9  {conn_gates 1} \
        xnfp   sg13_hv_nmos  55.39  $row(4)  6   1.5   9  {conn_gates 1} \
        xncp   sg13_hv_nmos  74.17  $row(4)  6   1.5   9  {conn_gates 1} \
    ] {
        place $name $type $x $y $w $l $nf {*}$options
    }

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # ------------------------------------------------------- gate contacts --
    foreach name {xpb xpbn xpcn xpcp xpdib xpdcp xpin xpdbc xpdcn xpdcm xnvcn xnbc xnb xnbcp} {
        pads $name
    }

    # ------------------------------------------------------- row 1 ----------
    foreach {name sources} {
        xpb {1} xpbn {1} xpcn {1}
        xpsn {0 2 4 6 8 10}
        xptail {0 2 4 6 8 10 12 14 16}
        xpsp {0 2 4 6 8 10}
    } {
        foreach i $sources {
            drop $name $i $rail(avdd) 1
        }
        tie $name [lindex [dict get $devices $name] 0] $rail(avdd)
    }

    # ib gate line
    set ib_line [gate_line xpsn s]
    foreach {name k} {xpb 0 xpbn 0 xpcn 0 xpsn 4 xptail 8 xpsp 5} {
        gate $name $k s $ib_line
    }
    wire metal3 $column(ib) $ib_line [finger xpsp 5] $ib_line
    drop xpb 0 $ib_line 2

    # bias drains out to the port columns
    strap xpbn {0} [expr {$row(1) + 1}] $column(vbc)
    strap xpcn {0} [expr {$row(1) - 1}] $column(vcn)

    # drains of the mirror
    strap xpsn   {1 3 5 7 9} $row(1) [expr {$axis - 14.5}]
    strap xptail {1 3 5 7 9 11 13 15} $row(1)
    strap xpsp   {1 3 5 7 9} $row(1) [expr {$axis + 14.5}]

    # ------------------------------------------------------- input pair -----
    # Fingers 0 and 13 are dummies tied to tail. Pairs of fingers share a
    # drain in the order A B B A A B (A = xpin1, B = xpin2).
    strap xpin {0 1 3 5 7 9 11 13 14} $row(2)
    strap xpin {2 8 10} [expr {$row(2) + 3}] [expr {$axis - 2.31}]
    strap xpin {4 6 12} [expr {$row(2) - 3}] [expr {$axis + 2.31}]
    bridge xpin 0
    bridge xpin 14
    set inp_line [gate_line xpin n]
    set inn_line [gate_line xpin s]
    foreach k {1 2 7 8 9 10} {
        gate xpin $k n $inp_line
    }
    foreach k {3 4 5 6 11 12} {
        gate xpin $k s $inn_line
    }
    wire metal3 0.35 $inp_line [finger xpin 10] $inp_line
    wire metal3 [finger xpin 3] $inn_line [finger xpin 12] $inn_line

    # dummy gates to the outer diffusions
    set pad [expr {$row(2) + 5.22}]
    rect metal1 [expr {[finger xpin 0] - 0.59}] [expr {$pad - 0.32}] \
                [expr {[finger xpin 0] - 0.05}] [expr {$pad + 0.105}]
    rect metal1 [expr {[finger xpin 13] + 0.05}] [expr {$pad - 0.32}] \
                [expr {[finger xpin 13] + 0.59}] [expr {$pad + 0.105}]

    # ------------------------------------------------------- PMOS cascodes --
    set vcp_line [gate_line xpkn s]
    gate xpkn 0 s $vcp_line
    gate xpkp 3 s $vcp_line
    wire metal3 [expr {$axis - 16.7}] $vcp_line [finger xpkn 0] $vcp_line
    wire metal3 [finger xpkp 3] $vcp_line [expr {$axis + 16.7}] $vcp_line
    strap xpkn {1 3} [expr {$row(2) + 2.5}]
    strap xpkp {1 3} [expr {$row(2) + 2.5}]
    strap xpkn {0 2 4} [expr {$row(2) - 2.5}]
    strap xpkp {0 2 4} [expr {$row(2) - 2.5}]
    foreach {name x} [list xpkn [expr {$axis - 16.5}] xpkp [expr {$axis + 16.5}]] {
        tie $name $x [ring xpsn s]
    }

    # ------------------------------------------------------- PMOS bias ------
    drop xpcp 0 $track(vcp) 2
    gate xpcp 0 s $track(vcp)
    drop xpdib 0 $track(ib) 2
    gate xpdib 0 n $track(pdb)
    drop xpdcp 0 $track(vcp) 2
    gate xpdcp 0 n $track(pdb)
    foreach {name x} {xpcp 8.0 xpdib 12.0 xpdcp 16.0} {
        bridge $name 1
        tie $name $x [ring xpb s]
    }

    # ------------------------------------------------------- NMOS cascodes --
    set vcn_line [gate_line xnkn n]
    gate xnkn 1 n $vcn_line
    gate xnkp 2 n $vcn_line
    wire metal3 $column(vcn) $vcn_line [finger xnkp 2] $vcn_line
    strap xnkn {0 2 4} [expr {$row(3) + 2.5}]
    strap xnkp {0 2 4} [expr {$row(3) + 2.5}]
    strap xnkn {1 3} [expr {$row(3) - 2.5}]
    strap xnkp {1 3} [expr {$row(3) - 2.5}]
    tie xnkn [expr {$axis - 6.0}] [ring xnfn n]
    tie xnkp [expr {$axis + 6.0}] [ring xnfp n]

    # ------------------------------------------------------- NMOS bias ------
    drop xpdbc 0 $track(vbc) 2
    gate xpdbc 0 s $track(pd)
    drop xpdcn 0 $vcn_line 2
    gate xpdcn 0 s $track(pd)
    drop xpdcm 0 $track(cmc) 2
    gate xpdcm 0 s $track(pd)
    drop xnvcn 0 $vcn_line 2
    gate xnvcn 0 n $vcn_line
    drop xnbc 0 $track(vbc) 2
    gate xnbc 0 n $vcn_line
    gate xnb 0 s $track(vbc)
    drop xnbcp 0 $track(vcp) 2
    gate xnbcp 0 s $track(vbc)
    set source [diffusion xnbc 1]
    via 2 $source $row(3)
    strap xnb {0} $row(3) $source
    foreach name {xpdbc xpdcn xpdcm xnvcn xnb xnbcp} {
        bridge $name 1
    }
    tie xpdbc 7.35 1.5
    foreach name {xpdcn xpdcm xnvcn xnbc} {
        tie $name [lindex [dict get $devices $name] 0] [ring xncn n]
    }
    foreach name {xnb xnbcp} {
        tie $name [lindex [dict get $devices $name] 0] [ring xnfn n]
    }

    # ------------------------------------------------------- folding sinks --
    foreach name {xncn xnfn xnfp xncp} {
        foreach i {1 3 5 7 9} {
            drop $name $i $rail(avss) 1
        }
        tie $name [lindex [dict get $devices $name] 0] $rail(avss)
    }
    set sink_line [gate_line xnfn n]
    foreach name {xncn xnfn xnfp xncp} {
        gate $name 4 n $sink_line
    }
    wire metal3 [finger xnfn 4] $sink_line [finger xnfp 4] $sink_line
    foreach name {xncn xncp} {
        set x [finger $name 4]
        wire metal3 [expr {$x - 0.3}] $sink_line [expr {$x + 0.3}] $sink_line
    }
    strap xncn {0 2 4 6 8} $row(4)
    strap xnfn {0 2 4 6 8} $row(4) [diffusion xncn 8] [expr {$axis - 2.31}]
    strap xnfp {0 2 4 6 8} $row(4) [expr {$axis + 2.31}]
    strap xncp {0 2 4 6 8} $row(4) [diffusion xnfp 8]

    # ------------------------------------------------------- channels -------
    wire metal3 $column(vbc) $track(vbc) [expr {$axis - 9.0}] $track(vbc)
    wire metal3 $column(cmc) $track(cmc) [finger xncp 4] $track(cmc)
    wire metal3 $column(pd)  $track(pd)  [finger xpdcm 0] $track(pd)
    wire metal3 [expr {$axis - 14.5}] $track(outn) [expr {$width - 0.35}] $track(outn)
    wire metal3 [expr {$axis - 14.5}] $track(outp) [expr {$width - 0.35}] $track(outp)
    wire metal3 [diffusion xpcp 0] $track(vcp) [expr {$axis + 16.7}] $track(vcp)
    wire metal3 0.35 $track(inn) [finger xpin 6] $track(inn)
    wire metal3 $column(ib)  $track(ib)  [diffusion xpdib 0] $track(ib)
    wire metal3 $column(pdb) $track(pdb) [finger xpdcp 0] $track(pdb)

    # ------------------------------------------------------- risers ---------
    riser [expr {$axis - 2.31}] $row(4) [expr {$row(3) - 2.5}] [expr {$row(2) + 3}]
    riser [expr {$axis + 2.31}] $row(4) [expr {$row(3) - 2.5}] [expr {$row(2) - 3}]
    riser $axis $row(1) $row(2)
    riser [finger xpin 6] $inn_line $track(inn)
    riser [expr {$axis - 14.5}] $row(1) [expr {$row(2) + 2.5}]
    riser [expr {$axis + 14.5}] $row(1) [expr {$row(2) + 2.5}]
    riser [expr {$axis - 14.5}] [expr {$row(2) - 2.5}] $track(outn)
    riser [expr {$axis + 14.5}] [expr {$row(2) - 2.5}] $track(outp)
    riser [diffusion xnkn 0] [expr {$row(3) + 2.5}] $track(outn)
    riser [diffusion xnkp 4] [expr {$row(3) + 2.5}] $track(outp)
    riser [expr {$axis - 16.7}] $vcp_line $track(vcp)
    riser [expr {$axis + 16.7}] $vcp_line $track(vcp)
    riser [expr {$axis - 9.0}] $sink_line $track(vbc)
    riser [finger xncn 4] $sink_line $track(cmc)
    riser [finger xncp 4] $sink_line $track(cmc)

    # port columns
    riser $column(vbc) $track(vbc) [expr {$row(1) + 1}] $port_level
    riser $column(cmc) $track(cmc) $port_level
    riser $column(pd)  $track(pd)  $port_level
    riser $column(ib)  $track(ib)  $ib_line $port_level
    riser $column(pdb) $track(pdb) $port_level
    riser $column(vcn) $vcn_line [expr {$row(1) - 1}]
    foreach x [list $column(vbc) $column(cmc) $column(pd) $column(ib) $column(pdb)] {
        wire metal3 $x [expr {$port_level - 0.1}] $x [expr {$port_level + 0.1}]
        via 2 $x $port_level
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    via 2 0.35 $inp_line
    via 2 0.35 $track(inn)
    via 2 [expr {$width - 0.35}] $track(outp)
    via 2 [expr {$width - 0.35}] $track(outn)
    pin inp  metal2 0 [expr {$inp_line - 0.2}] 0.6 [expr {$inp_line + 0.2}]
    pin inn  metal2 0 [expr {$track(inn) - 0.2}] 0.6 [expr {$track(inn) + 0.2}]
    pin outp metal2 [expr {$width - 0.6}] [expr {$track(outp) - 0.2}] $width [expr {$track(outp) + 0.2}]
    pin outn metal2 [expr {$width - 0.6}] [expr {$track(outn) - 0.2}] $width [expr {$track(outn) + 0.2}]
    foreach {name x} [list cmc $column(cmc) vbc $column(vbc) ib $column(ib) pd $column(pd) pdb $column(pdb)] {
        wire metal2 $x $port_level $x [expr {$height - 0.15}] 0.3
        pin $name metal2 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height
    }
    pin avdd metal1 0 [expr {$height - 1.6}] $width $height
    pin avss metal1 0 0 $width 1.6
}

cellname create ota1
load ota1
ota1::draw
