* ----------------------------------------------------------------------------
* modulator.spice  second-order loop, comparator and feedback select
* ----------------------------------------------------------------------------
.include int1.spice
.include int2.spice

.subckt modulator vinp vinn vrefp vrefn vcm q qb
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb
+ ib1 ib2 ib3 pd pdb avdd avss

* integrators
xint1 vinp vinn vrefp vrefn vcm y1p y1n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ selp selpb seln selnb rst rstb ib1 pd pdb avdd avss int1
xint2 y1p y1n vrefp vrefn vcm y2p y2n phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ selp selpb seln selnb rst rstb ib2 pd pdb avdd avss int2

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
