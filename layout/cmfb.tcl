# ----------------------------------------------------------------------------
# cmfb.tcl  switched-capacitor common-mode feedback, batch Magic
# ----------------------------------------------------------------------------
# Sourced by build.tcl after tgate.tcl.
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
