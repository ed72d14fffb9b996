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
# Device centred at (x, y); w is the width of one finger.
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
proc ota1::sx {name i} {
    lassign [dict get $ota1::devices $name] x y w pitch nf
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# x of gate finger k
proc ota1::fx {name k} {
    lassign [dict get $ota1::devices $name] x y w pitch nf
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

# ---------------------------------------------------------------- wiring ----
# M3 strap at y over the listed diffusions, carried on to the extra x values
proc ota1::strap {name diffusions y args} {
    set xs $args
    foreach i $diffusions {
        set x [sx $name $i]
        via 2 $x $y
        lappend xs $x
    }
    wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Metal2 from the end of a diffusion's strip out to y, with a via there
proc ota1::drop {name i y level} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [sx $name $i]
    set inside [expr {$y > $cy ? $cy + $w / 2.0 - 0.33 : $cy - $w / 2.0 + 0.33}]
    wire metal2 $x $inside $x $y 0.2
    via $level $x $y
}

# Gate contact of finger k on side n or s, Metal2 out to y and a via2 there
proc ota1::gate {name k side y} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [fx $name $k]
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
        set x [fx $name $k]
        foreach sign {1 -1} {
            set y [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
            rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
        }
    }
}

# y of the gate line just outside the active area
proc ota1::gateline {name side} {
    lassign [dict get $ota1::devices $name] cx cy w
    return [expr {$side eq "n" ? $cy + $w / 2.0 + 0.65 : $cy - $w / 2.0 - 0.65}]
}

# Metal1 from an end diffusion across to the guard ring beside it
proc ota1::bridge {name i} {
    lassign [dict get $ota1::devices $name] cx cy w
    set x [sx $name $i]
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
cellname create ota1
load ota1

namespace eval ota1 {
    set x0 46.0
    set y4 6.61
    set y3 19.2
    set y2 35.06
    set y1 48.66

    # channel tracks
    set t_vbc  11.1
    set t_cmc  11.8
    set t_pd   12.5
    set t_outp 25.9
    set t_outn 26.6
    set t_vcp  27.3
    set t_inn  28.0
    set t_ib   42.1
    set t_pdb  42.8

    # supply rails and the column of north ports
    set rail_s 0.8
    set rail_n [expr {$height - 0.8}]
    set port_y [expr {$height - 2.1}]
    set c_vbc 0.9
    set c_cmc 1.7
    set c_pd  2.5
    set c_ib  3.3
    set c_pdb 4.1
    set c_vcn 4.9

    # PMOS sources and bias mirror, under avdd
    place xpb    sg13_hv_pmos  7.47           $y1 8  1   1
    place xpbn   sg13_hv_pmos 11.41           $y1 8  1   1
    place xpcn   sg13_hv_pmos 15.35           $y1 8  1   1
    place xpsn   sg13_hv_pmos [expr {$x0 - 20.5}] $y1 8 1 10 conn_gates 1
    place xptail sg13_hv_pmos $x0             $y1 8  1   16 conn_gates 1
    place xpsp   sg13_hv_pmos [expr {$x0 + 20.5}] $y1 8 1 10 conn_gates 1

    # PMOS cascodes, input pair in its own well, bias
    place xpcp   sg13_hv_pmos  8.97           $y2 2  1    1
    place xpdib  sg13_hv_pmos 12.635          $y2 2  0.45 1
    place xpdcp  sg13_hv_pmos 16.025          $y2 2  0.45 1
    place xpkn   sg13_hv_pmos [expr {$x0 - 14.5}] $y2 10 0.5 4 conn_gates 1
    place xpin   sg13_hv_pmos $x0             $y2 10 0.5 14
    place xpkp   sg13_hv_pmos [expr {$x0 + 14.5}] $y2 10 0.5 4 conn_gates 1

    # NMOS bias and cascodes
    place xpdbc  sg13_hv_nmos  7.35           $y3 1  0.45 1
    place xpdcn  sg13_hv_nmos 11.33           $y3 1  0.45 1
    place xpdcm  sg13_hv_nmos 15.33           $y3 1  0.45 1
    place xnvcn  sg13_hv_nmos 20.09           $y3 1  2    1
    place xnbc   sg13_hv_nmos 25.13           $y3 4  1    1
    place xnb    sg13_hv_nmos 29.92           $y3 6  1.5  1
    place xnbcp  sg13_hv_nmos 34.96           $y3 6  1.5  1
    place xnkn   sg13_hv_nmos [expr {$x0 - 3.69}] $y3 10 1 4 conn_gates 1
    place xnkp   sg13_hv_nmos [expr {$x0 + 3.69}] $y3 10 1 4 conn_gates 1

    # folding sinks, mirrored about the axis
    place xncn   sg13_hv_nmos [expr {$x0 - 28.17}] $y4 6 1.5 9 conn_gates 1
    place xnfn   sg13_hv_nmos [expr {$x0 - 9.39}]  $y4 6 1.5 9 conn_gates 1
    place xnfp   sg13_hv_nmos [expr {$x0 + 9.39}]  $y4 6 1.5 9 conn_gates 1
    place xncp   sg13_hv_nmos [expr {$x0 + 28.17}] $y4 6 1.5 9 conn_gates 1
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
namespace eval ota1 {

    # ------------------------------------------------------------ rails -----
    rect metal1 0 0 $width 1.6
    rect metal1 0 [expr {$height - 1.6}] $width $height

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
            drop $name $i $rail_n 1
        }
        tie $name [lindex [dict get $devices $name] 0] $rail_n
    }

    # ib gate line
    set ib_line [gateline xpsn s]
    foreach {name k} {xpb 0 xpbn 0 xpcn 0 xpsn 4 xptail 8 xpsp 5} {
        gate $name $k s $ib_line
    }
    wire metal3 $c_ib $ib_line [fx xpsp 5] $ib_line
    drop xpb 0 $ib_line 2

    # bias drains out to the port columns
    strap xpbn {0} [expr {$y1 + 1}] $c_vbc
    strap xpcn {0} [expr {$y1 - 1}] $c_vcn

    # drains of the mirror
    strap xpsn   {1 3 5 7 9} $y1 [expr {$x0 - 14.5}]
    strap xptail {1 3 5 7 9 11 13 15} $y1
    strap xpsp   {1 3 5 7 9} $y1 [expr {$x0 + 14.5}]

    # ------------------------------------------------------- input pair -----
    # Fingers 0 and 13 are dummies tied to tail. Pairs of fingers share a
    # drain in the order A B B A A B (A = xpin1, B = xpin2).
    strap xpin {0 1 3 5 7 9 11 13 14} $y2
    strap xpin {2 8 10} [expr {$y2 + 3}] [expr {$x0 - 2.31}]
    strap xpin {4 6 12} [expr {$y2 - 3}] [expr {$x0 + 2.31}]
    bridge xpin 0
    bridge xpin 14
    set inp_line [gateline xpin n]
    set inn_line [gateline xpin s]
    foreach k {1 2 7 8 9 10} {
        gate xpin $k n $inp_line
    }
    foreach k {3 4 5 6 11 12} {
        gate xpin $k s $inn_line
    }
    wire metal3 0.35 $inp_line [fx xpin 10] $inp_line
    wire metal3 [fx xpin 3] $inn_line [fx xpin 12] $inn_line

    # dummy gates to the outer diffusions
    set pad [expr {$y2 + 5.22}]
    rect metal1 [expr {[fx xpin 0] - 0.59}] [expr {$pad - 0.32}] \
                [expr {[fx xpin 0] - 0.05}] [expr {$pad + 0.105}]
    rect metal1 [expr {[fx xpin 13] + 0.05}] [expr {$pad - 0.32}] \
                [expr {[fx xpin 13] + 0.59}] [expr {$pad + 0.105}]

    # ------------------------------------------------------- PMOS cascodes --
    set vcp_line [gateline xpkn s]
    gate xpkn 0 s $vcp_line
    gate xpkp 3 s $vcp_line
    wire metal3 [expr {$x0 - 16.7}] $vcp_line [fx xpkn 0] $vcp_line
    wire metal3 [fx xpkp 3] $vcp_line [expr {$x0 + 16.7}] $vcp_line
    strap xpkn {1 3} [expr {$y2 + 2.5}]
    strap xpkp {1 3} [expr {$y2 + 2.5}]
    strap xpkn {0 2 4} [expr {$y2 - 2.5}]
    strap xpkp {0 2 4} [expr {$y2 - 2.5}]
    foreach {name x} [list xpkn [expr {$x0 - 16.5}] xpkp [expr {$x0 + 16.5}]] {
        tie $name $x [ring xpsn s]
    }

    # ------------------------------------------------------- PMOS bias ------
    drop xpcp 0 $t_vcp 2
    gate xpcp 0 s $t_vcp
    drop xpdib 0 $t_ib 2
    gate xpdib 0 n $t_pdb
    drop xpdcp 0 $t_vcp 2
    gate xpdcp 0 n $t_pdb
    foreach {name x} {xpcp 8.0 xpdib 12.0 xpdcp 16.0} {
        bridge $name 1
        tie $name $x [ring xpb s]
    }

    # ------------------------------------------------------- NMOS cascodes --
    set vcn_line [gateline xnkn n]
    gate xnkn 1 n $vcn_line
    gate xnkp 2 n $vcn_line
    wire metal3 $c_vcn $vcn_line [fx xnkp 2] $vcn_line
    strap xnkn {0 2 4} [expr {$y3 + 2.5}]
    strap xnkp {0 2 4} [expr {$y3 + 2.5}]
    strap xnkn {1 3} [expr {$y3 - 2.5}]
    strap xnkp {1 3} [expr {$y3 - 2.5}]
    tie xnkn [expr {$x0 - 6.0}] [ring xnfn n]
    tie xnkp [expr {$x0 + 6.0}] [ring xnfp n]

    # ------------------------------------------------------- NMOS bias ------
    drop  xpdbc 0 $t_vbc 2
    gate  xpdbc 0 s $t_pd
    drop  xpdcn 0 $vcn_line 2
    gate  xpdcn 0 s $t_pd
    drop  xpdcm 0 $t_cmc 2
    gate  xpdcm 0 s $t_pd
    drop  xnvcn 0 $vcn_line 2
    gate  xnvcn 0 n $vcn_line
    drop  xnbc 0 $t_vbc 2
    gate  xnbc 0 n $vcn_line
    gate  xnb 0 s $t_vbc
    drop  xnbcp 0 $t_vcp 2
    gate  xnbcp 0 s $t_vbc
    set xs [sx xnbc 1]
    via 2 $xs $y3
    strap xnb {0} $y3 $xs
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
            drop $name $i $rail_s 1
        }
        tie $name [lindex [dict get $devices $name] 0] $rail_s
    }
    set sink_line [gateline xnfn n]
    foreach name {xncn xnfn xnfp xncp} {
        gate $name 4 n $sink_line
    }
    wire metal3 [fx xnfn 4] $sink_line [fx xnfp 4] $sink_line
    foreach name {xncn xncp} {
        set x [fx $name 4]
        wire metal3 [expr {$x - 0.3}] $sink_line [expr {$x + 0.3}] $sink_line
    }
    strap xncn {0 2 4 6 8} $y4
    strap xnfn {0 2 4 6 8} $y4 [sx xncn 8] [expr {$x0 - 2.31}]
    strap xnfp {0 2 4 6 8} $y4 [expr {$x0 + 2.31}]
    strap xncp {0 2 4 6 8} $y4 [sx xnfp 8]

    # ------------------------------------------------------- channels -------
    wire metal3 $c_vbc $t_vbc [expr {$x0 - 9.0}] $t_vbc
    wire metal3 $c_cmc $t_cmc [fx xncp 4] $t_cmc
    wire metal3 $c_pd  $t_pd  [fx xpdcm 0] $t_pd
    wire metal3 [expr {$x0 - 14.5}] $t_outn [expr {$width - 0.35}] $t_outn
    wire metal3 [sx xnkp 4] $t_outp [expr {$width - 0.35}] $t_outp
    wire metal3 [sx xpcp 0] $t_vcp [expr {$x0 + 16.7}] $t_vcp
    wire metal3 0.35 $t_inn [fx xpin 6] $t_inn
    wire metal3 $c_ib  $t_ib  [sx xpdib 0] $t_ib
    wire metal3 $c_pdb $t_pdb [fx xpdcp 0] $t_pdb

    # ------------------------------------------------------- risers ---------
    riser [expr {$x0 - 2.31}] $y4 [expr {$y3 - 2.5}] [expr {$y2 + 3}]
    riser [expr {$x0 + 2.31}] $y4 [expr {$y3 - 2.5}] [expr {$y2 - 3}]
    riser $x0 $y1 $y2
    riser [fx xpin 6] $inn_line $t_inn
    riser [expr {$x0 - 14.5}] $y1 [expr {$y2 + 2.5}]
    riser [expr {$x0 + 14.5}] $y1 [expr {$y2 + 2.5}]
    riser [expr {$x0 - 14.5}] [expr {$y2 - 2.5}] $t_outn
    riser [expr {$x0 + 14.5}] [expr {$y2 - 2.5}] $t_outp
    riser [sx xnkn 0] [expr {$y3 + 2.5}] $t_outn
    riser [sx xnkp 4] [expr {$y3 + 2.5}] $t_outp
    riser [expr {$x0 - 16.7}] $vcp_line $t_vcp
    riser [expr {$x0 + 16.7}] $vcp_line $t_vcp
    riser [expr {$x0 - 9.0}] $sink_line $t_vbc
    riser [fx xncn 4] $sink_line $t_cmc
    riser [fx xncp 4] $sink_line $t_cmc

    # port columns
    riser $c_vbc $t_vbc [expr {$y1 + 1}] $port_y
    riser $c_cmc $t_cmc $port_y
    riser $c_pd  $t_pd  $port_y
    riser $c_ib  $t_ib  $ib_line $port_y
    riser $c_pdb $t_pdb $port_y
    riser $c_vcn $vcn_line [expr {$y1 - 1}]
    foreach x [list $c_vbc $c_cmc $c_pd $c_ib $c_pdb] {
        wire metal3 $x [expr {$port_y - 0.1}] $x [expr {$port_y + 0.1}]
        via 2 $x $port_y
    }

    # ----------------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------------
    via 2 0.35 $inp_line
    via 2 0.35 $t_inn
    via 2 [expr {$width - 0.35}] $t_outp
    via 2 [expr {$width - 0.35}] $t_outn
    pin inp  metal2 0 [expr {$inp_line - 0.2}] 0.6 [expr {$inp_line + 0.2}]
    pin inn  metal2 0 [expr {$t_inn - 0.2}] 0.6 [expr {$t_inn + 0.2}]
    pin outp metal2 [expr {$width - 0.6}] [expr {$t_outp - 0.2}] $width [expr {$t_outp + 0.2}]
    pin outn metal2 [expr {$width - 0.6}] [expr {$t_outn - 0.2}] $width [expr {$t_outn + 0.2}]
    foreach {name x} [list cmc $c_cmc vbc $c_vbc ib $c_ib pd $c_pd pdb $c_pdb] {
        wire metal2 $x $port_y $x [expr {$height - 0.15}] 0.3
        pin $name metal2 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height
    }
    pin avdd metal1 0 [expr {$height - 1.6}] $width $height
    pin avss metal1 0 0 $width 1.6
}
