* ----------------------------------------------------------------------------
* bias.spice  beta-multiplier bias, VCM divider and buffer
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* VCM buffer, 45 uA
* ----------------------------------------------------------------------------
* A unity-gain five-transistor stage, so its output resistance is 1/gm of the
* pair. In power-down vn sits at avss and the mirror gate at avdd, and the
* output goes high-impedance with the 10 pF holding vcm.
.subckt vcmbuf in fb out vn pdb avdd avss
xbt   tail vn   avss  avss  sg13_hv_nmos w=18u  l=4u ng=9    $ nine bias units, 45 uA
xbp   mir  in   tail  avss  sg13_hv_nmos w=160u l=1u ng=32   $ wide for gm, 1/gm about 2 kohm; 1 um keeps the offset
xbf   out  fb   tail  avss  sg13_hv_nmos w=160u l=1u ng=32   $ from drain-induced barrier lowering under 10 mV
xbd   mir  mir  avdd  avdd  sg13_hv_pmos w=10u  l=1u ng=2    $ mirror pole well above 10 MHz
xbo   out  mir  avdd  avdd  sg13_hv_pmos w=10u  l=1u ng=2
xbc   mir  pdb  avdd  avdd  sg13_hv_pmos w=1u   l=0.45u ng=1 $ power-down clamp
.ends vcmbuf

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
* power-down and about 0.5 uA while running. Its long device keeps its gate
* at avss and a short switch takes pd: with pd on the 50 um2 gate itself, a
* 1 ns PD edge drove the device's well 1.2 V above AVDD through the gate's
* capacitance, and kick followed to 3.7 V onto its drain junction.
xsw   kick avss kw    avdd  sg13_hv_pmos w=0.5u l=100u ng=1 $ weak pull-up
xsp   kw   pd   avdd  avdd  sg13_hv_pmos w=0.5u l=0.45u ng=1 $ off in power-down
xsx   kick pd   avss  avss  sg13_hv_nmos w=0.5u l=0.45u ng=1
xss   kick vn   avss  avss  sg13_hv_nmos w=2u   l=1u ng=1   $ releases the kick
xsk   vp   kick avss  avss  sg13_hv_nmos w=0.5u l=4u ng=1   $ kick, about 15 uA peak

* ----------------------------------------------------------------------------
* power-down clamps
* ----------------------------------------------------------------------------
xpn   vn  pd   avss  avss  sg13_hv_nmos w=1u   l=0.45u ng=1
xpp   vp  pdb  avdd  avdd  sg13_hv_pmos w=1u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* VCM divider, about 3 uA
* ----------------------------------------------------------------------------
* The top is switched off in power-down and the string then rests at VREFN,
* so that no node of it floats.
xvp   vtop pd   vrefp avdd  sg13_hv_pmos w=2u   l=0.45u ng=1
xra1  vtop va   avss  rppd  w=0.5u l=240u b=0
xra2  va   vdiv avss  rppd  w=0.5u l=240u b=0
xrb1  vdiv vb   avss  rppd  w=0.5u l=240u b=0
xrb2  vb   vrefn avss rppd  w=0.5u l=240u b=0

* The pair's gate-source capacitance kicks the 130 kohm midpoint with every
* top-plate charge, and vcm follows it. 0.5 pF cuts that by four and still
* lets the midpoint settle within 0.4 us of power-down release.
xcf   vdiv avss cap_cmim w=18.3u l=18.3u                  $ 0.5 pF

* ----------------------------------------------------------------------------
* VCM output
* ----------------------------------------------------------------------------
xbuf  vdiv vcm  vcm   vn    pdb   avdd  avss  vcmbuf
xcm   vcm  avss cap_cmim w=82u l=82u                      $ 10 pF

* In power-down vcm rests at VREFN, so its 10 pF and the switches on it no
* longer float and the buffer starts from a known level. The switch goes to
* the pin rather than to the idle string, whose 250 kohm would take 2.5 us to
* bring vcm along after a supply ramp. Its 4 um length holds the current
* that PD returns to VREFN to 65 uA at most, for under 0.5 us, and it carries
* only vcm's leakage once vcm has settled.
xvh   vcm  pd   vrefn avss  sg13_hv_nmos w=1u   l=4u    ng=1
.ends bias
