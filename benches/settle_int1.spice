* ----------------------------------------------------------------------------
* settle_int1.spice  int1 settling after a full-scale step, int2 inline
* ----------------------------------------------------------------------------
* int2 is defined in this deck rather than included, because the int1
* configuration lists drawn cells only and ota2 stays schematic.
.include cells/int1.spice
.include cells/ota2.spice

.param tclk = 195.3125n
.param tstep = {4 * tclk}

* ------------------------------------------------------------- supplies -----
vsup   vsup  0     {vdd}
rsup   vsup  avdd  1
vpd    npd   0     0
rpd    npd   pd    50
vpdb   npdb  0     {vdd}
rpdb   npdb  pdb   50
vvcm   nvcm  0     1.5
rvcm   nvcm  vcm   100
vrefp  nrefp 0     2.3
rrefp  nrefp vrefp 100
vrefn  nrefn 0     0.7
rrefn  nrefn vrefn 100

* ---------------------------------------------------------- bias sinks ------
* A bench current sink stands for the bias cell: rppd into an NMOS mirror.
.subckt ibsink out avdd avss
xr1    avdd  r1    avss  rppd w=0.5u l=240u b=0
xr2    r1    gate  avss  rppd w=0.5u l=240u b=0
xnd    gate  gate  avss  avss sg13_hv_nmos w=4u l=2u ng=1
xno    out   gate  avss  avss sg13_hv_nmos w=4u l=2u ng=1
.ends ibsink
xsink1 ib1   avdd  0     ibsink
xsink2 ib2   avdd  0     ibsink

* ---------------------------------------------------------- phases ----------
* phi1 from 0, phi2 from half a period, delayed phases fall 1.5 ns later
vphi1  nphi1   0 pulse(0 {vdd} 0 1n 1n 91n {tclk})
vphi1b nphi1b  0 pulse({vdd} 0 0 1n 1n 91n {tclk})
vphi1d nphi1d  0 pulse(0 {vdd} 0 1n 1n 92.5n {tclk})
vphi1db nphi1db 0 pulse({vdd} 0 0 1n 1n 92.5n {tclk})
vphi2  nphi2   0 pulse(0 {vdd} {tclk/2} 1n 1n 91n {tclk})
vphi2b nphi2b  0 pulse({vdd} 0 {tclk/2} 1n 1n 91n {tclk})
vphi2d nphi2d  0 pulse(0 {vdd} {tclk/2} 1n 1n 92.5n {tclk})
vphi2db nphi2db 0 pulse({vdd} 0 {tclk/2} 1n 1n 92.5n {tclk})
rphi1  nphi1   phi1   50
rphi1b nphi1b  phi1b  50
rphi1d nphi1d  phi1d  50
rphi1db nphi1db phi1db 50
rphi2  nphi2   phi2   50
rphi2b nphi2b  phi2b  50
rphi2d nphi2d  phi2d  50
rphi2db nphi2db phi2db 50

* decision held at 0, so seln follows phi2d and feeds back d = -1
vselp  nselp   0 0
vselpb nselpb  0 {vdd}
vseln  nseln   0 pulse(0 {vdd} {tclk/2} 1n 1n 92.5n {tclk})
vselnb nselnb  0 pulse({vdd} 0 {tclk/2} 1n 1n 92.5n {tclk})
rselp  nselp   selp   50
rselpb nselpb  selpb  50
rseln  nseln   seln   50
rselnb nselnb  selnb  50

* reset released in the gap before the last sampling phase
vrst   nrst    0 pwl(0 {vdd} {tstep-2n} {vdd} {tstep-1n} 0)
vrstb  nrstb   0 pwl(0 0 {tstep-2n} 0 {tstep-1n} {vdd})
rrst   nrst    rst    50
rrstb  nrstb   rstb   50

* ------------------------------------------------------------- input --------
* x steps from 0 to +1 of full scale before the last sampling phase
vinp   ninp    0 pwl(0 1.5 {tstep-2n} 1.5 {tstep-1n} 2.3)
vinn   ninn    0 pwl(0 1.5 {tstep-2n} 1.5 {tstep-1n} 0.7)
rinp   ninp    inp    500
rinn   ninn    inn    500

* ------------------------------------------------------------- int2 ---------
.subckt int2 inp inn vrefp vrefn vcm outp outn phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb ib pd pdb avdd avss

* ------------------------------------------------------------------ OTA -----
xota   sump  sumn  outp  outn  cmc   vbc   ib    pd    pdb   avdd  avss  ota2
xcmfb  outp  outn  cmc   vcm   vbc   phi1  phi1b phi2  phi2b rst   rstb  avdd  avss  cmfb

* ------------------------------------------------ Cs2a, reference branch ----
xcap   tapp  bapp  cap_cmim w=12.9u l=12.9u
xcan   tapn  bapn  cap_cmim w=12.9u l=12.9u
xa1tp  tapp  vcm   phi1  phi1b avdd  avss  tgate
xa1tn  tapn  vcm   phi1  phi1b avdd  avss  tgate
xa1bp  bapp  inp   phi1d phi1db avdd avss  tgate
xa1bn  bapn  inn   phi1d phi1db avdd avss  tgate
xa2tp  tapp  sumn  phi2  phi2b avdd  avss  tgate
xa2tn  tapn  sump  phi2  phi2b avdd  avss  tgate
xarpp  bapp  vrefp selp  selpb avdd  avss  tgate
xarnp  bapp  vrefn seln  selnb avdd  avss  tgate
xarpn  bapn  vrefn selp  selpb avdd  avss  tgate
xarnn  bapn  vrefp seln  selnb avdd  avss  tgate

* ------------------------------------------------- Cs2b, shorted branch -----
xcbp   tbpp  bbpp  cap_cmim w=12.9u l=12.9u
xcbn   tbpn  bbpn  cap_cmim w=12.9u l=12.9u
xb1tp  tbpp  vcm   phi1  phi1b avdd  avss  tgate
xb1tn  tbpn  vcm   phi1  phi1b avdd  avss  tgate
xb1bp  bbpp  inp   phi1d phi1db avdd avss  tgate
xb1bn  bbpn  inn   phi1d phi1db avdd avss  tgate
xb2tp  tbpp  sumn  phi2  phi2b avdd  avss  tgate
xb2tn  tbpn  sump  phi2  phi2b avdd  avss  tgate
xbsh   bbpp  bbpn  phi2d phi2db avdd avss  tgate

* ----------------------------------------------------- integrating caps -----
xcip   sumn  outp  cap_cmim w=18.3u l=18.3u
xcin   sump  outn  cap_cmim w=18.3u l=18.3u
xrstp  sumn  outp  rst   rstb  avdd  avss  tgate
xrstn  sump  outn  rst   rstb  avdd  avss  tgate

* ---------------------------------------------------- estimated wire load ---
cwsp   sump  avss  20f
cwsn   sumn  avss  20f
cwop   outp  avss  30f
cwon   outn  avss  30f
cwtap  tapp  avss  10f
cwtan  tapn  avss  10f
cwtbp  tbpp  avss  10f
cwtbn  tbpn  avss  10f
cwbap  bapp  avss  10f
cwban  bapn  avss  10f
cwbbp  bbpp  avss  10f
cwbbn  bbpn  avss  10f
.ends int2

* ------------------------------------------------------------- circuit ------
xi1    inp   inn   vrefp vrefn vcm   y1p   y1n   phi1  phi1b phi1d phi1db
+      phi2  phi2b phi2d phi2db selp  selpb seln  selnb rst   rstb  ib1   pd
+      pdb   avdd  0     int1
xi2    y1p   y1n   vrefp vrefn vcm   y2p   y2n   phi1  phi1b phi1d phi1db
+      phi2  phi2b phi2d phi2db selp  selpb seln  selnb rst   rstb  ib2   pd
+      pdb   avdd  0     int2

* The comparator is not drawn yet; its preamplifier gates are estimated here.
ccmpp  y2p   0     50f
ccmpn  y2n   0     50f

* start the charge-held CMFB nodes near their working point
.ic v(xi1.cmc)=0.86 v(xi2.cmc)=0.75

.save v(y1p) v(y1n) v(xi1.cmc) v(phi2)

.control
set num_threads=1
let tclk = 195.3125e-9
let t0 = 4.5 * tclk
let t1 = t0 + 92e-9
let t1s = t1 - 0.5e-9
tran 0.1n $&t1 0 0.1n
let y1 = v(y1p) - v(y1n)
let ycm = (v(y1p) + v(y1n)) / 2
meas tran y1_start find y1 at=$&t0
meas tran y1_final find y1 at=$&t1s
meas tran ycm_start find ycm at=$&t0
let tol = abs(y1_final - y1_start) * 1e-3
let err = abs(y1 - y1_final)
meas tran t_settle when err=$&tol cross=last from=$&t0 to=$&t1s
let settle_ns = (t_settle - t0) * 1e9
let step_v = y1_final - y1_start
print settle_ns step_v ycm_start
.endc
.end
