# ----------------------------------------------------------------------------
# tgate.tcl  transmission gate, batch Magic (sourced by build.tcl)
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
