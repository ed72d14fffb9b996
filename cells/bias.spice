* ----------------------------------------------------------------------------
* bias.spice  beta-multiplier bias and VCM divider
* ----------------------------------------------------------------------------
.subckt bias vrefp vrefn vcm ib1 ib2 ib3 pd pdb avdd avss

* ----------------------------------------------------------------------------
* beta multiplier, 5 uA a branch
* ----------------------------------------------------------------------------
xm1   vn  vn  avss  avss  sg13_hv_nmos w=2u   l=4u ng=1     $ unit, Vov about 0.35 V
xm2   vp  vn  vs    avss  sg13_hv_nmos w=8u   l=4u ng=4     $ four units
xrs   vs  avss avss rppd  w=1u l=145u b=0                 $ sets the current
xm3   vn  vp  avdd  avdd  sg13_hv_pmos w=4u   l=4u ng=1
xm4   vp  vp  avdd  avdd  sg13_hv_pmos w=4u   l=4u ng=1

* ----------------------------------------------------------------------------
* outputs, 10 uA each
* ----------------------------------------------------------------------------
xo1   ib1 vn  avss  avss  sg13_hv_nmos w=4u   l=4u ng=2     $ two units
xo2   ib2 vn  avss  avss  sg13_hv_nmos w=4u   l=4u ng=2
xo3   ib3 vn  avss  avss  sg13_hv_nmos w=4u   l=4u ng=2

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* The weak pull-up is switched off by pd, so the start-up draws nothing in
* power-down and about 0.5 uA while running.
xsw   kick pd   avdd  avdd  sg13_hv_pmos w=0.5u l=100u ng=1 $ weak pull-up
xsx   kick pd   avss  avss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xss   kick vn   avss  avss  sg13_hv_nmos w=2u   l=1u ng=1   $ releases the kick
xsk   vp   kick avss  avss  sg13_hv_nmos w=0.5u l=4u ng=1   $ kick, about 15 uA peak

* ----------------------------------------------------------------------------
* power-down clamps
* ----------------------------------------------------------------------------
xpn   vn  pd   avss  avss  sg13_hv_nmos w=1u   l=0.45u ng=1
xpp   vp  pdb  avdd  avdd  sg13_hv_pmos w=1u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* VCM divider, 15 uA
* ----------------------------------------------------------------------------
* Both ends are switched, so the decoupling capacitor holds vcm through
* power-down. The switches are sized near 100 ohm to keep vcm within a few mV.
* 10 pF keeps the kick of the sampling top plates (2 pF in all) under a sixth
* of their offset from vcm, and a discharged vcm still settles to 1 % within
* 1.3 us through the 26 kohm divider.
xvp   vtop pd   vrefp avdd  sg13_hv_pmos w=40u  l=0.45u ng=8
xra   vtop vcm  avss  rppd  w=0.5u l=100u b=0
xrb   vcm  vbot avss  rppd  w=0.5u l=100u b=0
xvn   vbot pdb  vrefn avss  sg13_hv_nmos w=20u  l=0.45u ng=4
xcm   vcm  avss cap_cmim w=82u l=82u                      $ 10 pF
.ends bias
