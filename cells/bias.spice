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
* VCM divider, about 145 uA
* ----------------------------------------------------------------------------
* Both ends are switched, so the decoupling capacitor holds vcm through
* power-down. The sampling top plates and the CMFB capacitors draw another
* average charge from vcm in reset than in conversion. The divider's 2.6 kohm
* seen from vcm keeps that shift under 0.5 mV at every corner, at the cost of
* 145 uA from the references, which lowers full scale by about 1.7 % through
* 100 ohm sources. 10 pF keeps the kick of the sampling top plates (2 pF in
* all) under a sixth of their offset from vcm.
xvp   vtop pd   vrefp avdd  sg13_hv_pmos w=40u  l=0.45u ng=8
xra   vtop vcm  avss  rppd  w=0.5u l=10u b=0
xrb   vcm  vbot avss  rppd  w=0.5u l=10u b=0
xvn   vbot pdb  vrefn avss  sg13_hv_nmos w=20u  l=0.45u ng=4
xcm   vcm  avss cap_cmim w=82u l=82u                      $ 10 pF
.ends bias
