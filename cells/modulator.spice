* ----------------------------------------------------------------------------
* modulator.spice  second-order loop, comparator and feedback select
* ----------------------------------------------------------------------------
.include int1.spice
.include int2.spice

.subckt modulator vinp vinn vrefp vrefn vcm q qb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb
+ ib1 ib2 ib3 pd pdb avdd avss

* integrators
xint1 vinp vinn vrefp vrefn vcm y1p y1n phi1h phi1hb phi1d phi1db phi2 phi2b phi2d phi2db
+ selp selpb seln selnb rst rstb ib1 pd pdb avdd avss int1
xint2 y1p y1n vrefp vrefn vcm y2p y2n phi1h phi1hb phi1d phi1db phi2 phi2b phi2d phi2db
+ selp selpb seln selnb rst rstb ib2 pd pdb avdd avss int2

* phi1 held high in power-down
* The top plates then rest at vcm and the CMFB capacitors at their refresh
* charge when the first phase starts. The gate delays phi1 by 0.4 to 0.5 ns,
* which leaves 1.0 ns (fast) before phi1d falls, so a shorter phi1d fall
* delay in clkgen must keep that order.
xhpa  hpt    phi1   avdd   avdd sg13_hv_pmos w=20u l=0.4u  ng=4
xhpb  phi1hb pd     hpt    avdd sg13_hv_pmos w=20u l=0.4u  ng=4
xhna  phi1hb phi1   avss   avss sg13_hv_nmos w=4u  l=0.45u ng=2
xhnb  phi1hb pd     avss   avss sg13_hv_nmos w=4u  l=0.45u ng=2
xhip  phi1h  phi1hb avdd   avdd sg13_hv_pmos w=10u l=0.4u  ng=2
xhin  phi1h  phi1hb avss   avss sg13_hv_nmos w=4u  l=0.45u ng=2

* power-down levels
* The integrators are held in reset in power-down, so these switches also set
* the summing nodes, and they carry only the outputs' leakage (1.6 nA a side
* at fast). int1 rests at avss and int2 at vcm because the larger sink gates
* on int1's cmc take more charge from Cc as the bias starts, and these levels
* start each common mode nearest its converting value.
xpd1p y1p  pd   avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xpd1n y1n  pd   avss avss sg13_hv_nmos w=1u l=0.45u ng=1
xpd2p y2p  pd   vcm  avss sg13_hv_nmos w=1u l=0.45u ng=1
xpd2n y2n  pd   vcm  avss sg13_hv_nmos w=1u l=0.45u ng=1

* quantizer, strobed on phi1 rising
xcomp y2p y2n phi1 q qb ib3 pd pdb avdd avss comparator

* reference select
xdac q phi2d selp selpb seln selnb avdd avss dacsel

* wire estimates
* The select lines run under both sampling arrays, about 400 um each.
cselp selp avss 40f
cseln seln avss 40f
cy1p  y1p  avss 20f
cy1n  y1n  avss 20f
cy2p  y2p  avss 15f
cy2n  y2n  avss 15f
.ends modulator
