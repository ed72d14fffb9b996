* ----------------------------------------------------------------------------
* settle.spice  int1 settling after a full-scale step
* ----------------------------------------------------------------------------
.include cells/int1.spice
.include cells/int2.spice

* ota2 and bias are listed cells in the macro's configuration, which then
* replaces these copies, and stay schematic in the drawn int1's configuration.
.include cells/ota2.spice
.include cells/bias.spice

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

* ---------------------------------------------------------- bias ------------
* The bias cell's own VCM output goes to a node of its own, so the bench's
* VCM source alone sets vcm. The spare output sinks from avdd.
xbias  vrefp vrefn vcm_bias ib1   ib2   avdd  pd    pdb   avdd  0     bias

* ---------------------------------------------------------- phases ----------
* phi1 from 0, phi2 from half a period, delayed phases fall 1.5 ns later.
* The measured phi2 (the fifth) is a separate piece whose width is hold, so
* that a second run can hold it ten times longer for the settled reference.
.param tphase = {4.5 * tclk}
.param hold = 91n
vphi1  nphi1   0 pulse(0 {vdd} 0 1n 1n 91n {tclk} 5)
vphi1b nphi1b  0 pulse({vdd} 0 0 1n 1n 91n {tclk} 5)
vphi1d nphi1d  0 pulse(0 {vdd} 0 1n 1n 92.5n {tclk} 5)
vphi1db nphi1db 0 pulse({vdd} 0 0 1n 1n 92.5n {tclk} 5)
vphi2  nphi2a  0 pulse(0 {vdd} {tclk/2} 1n 1n 91n {tclk} 4)
vphi2b nphi2ba 0 pulse({vdd} 0 {tclk/2} 1n 1n 91n {tclk} 4)
vphi2d nphi2da 0 pulse(0 {vdd} {tclk/2} 1n 1n 92.5n {tclk} 4)
vphi2db nphi2dba 0 pulse({vdd} 0 {tclk/2} 1n 1n 92.5n {tclk} 4)
vlast2 nphi2   nphi2a  pwl(0 0 {tphase} 0 {tphase+1n} {vdd} {tphase+1n+hold} {vdd} {tphase+2n+hold} 0)
vlast2b nphi2b nphi2ba pwl(0 0 {tphase} 0 {tphase+1n} {-vdd} {tphase+1n+hold} {-vdd} {tphase+2n+hold} 0)
vlast2d nphi2d nphi2da pwl(0 0 {tphase} 0 {tphase+1n} {vdd} {tphase+2.5n+hold} {vdd} {tphase+3.5n+hold} 0)
vlast2db nphi2db nphi2dba pwl(0 0 {tphase} 0 {tphase+1n} {-vdd} {tphase+2.5n+hold} {-vdd} {tphase+3.5n+hold} 0)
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
vseln  nselna  0 pulse(0 {vdd} {tclk/2} 1n 1n 92.5n {tclk} 4)
vselnb nselnba 0 pulse({vdd} 0 {tclk/2} 1n 1n 92.5n {tclk} 4)
vlastn nseln   nselna  pwl(0 0 {tphase} 0 {tphase+1n} {vdd} {tphase+2.5n+hold} {vdd} {tphase+3.5n+hold} 0)
vlastnb nselnb nselnba pwl(0 0 {tphase} 0 {tphase+1n} {-vdd} {tphase+2.5n+hold} {-vdd} {tphase+3.5n+hold} 0)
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

* The 10 Gohm shunts define the charge-held nodes, so the operating point
* converges without the transient fallback. Their droop over a phase is far
* below the 0.1 % of the measurement.
.options rshunt=1e10

.save v(y1p) v(y1n) v(xi1.cmc) v(phi2)

.control
set num_threads=1
let tclk = 195.3125e-9
let t0 = 4.5 * tclk
let t1 = t0 + 92e-9
let t1s = t1 - 0.5e-9
let tlong = t0 + 911e-9
let tlongs = t0 + 910e-9

* phi2 as in the loop
tran 0.1n $&t1 0 0.1n
set normal = $curplot
let y1 = v(y1p) - v(y1n)
let ycm = (v(y1p) + v(y1n)) / 2
meas tran y1_start find y1 at=$&t0
meas tran y1_end find y1 at=$&t1s
meas tran ycm_start find ycm at=$&t0

* the same phi2 held ten times longer gives the settled value
alterparam hold = 910n
reset
tran 0.1n $&tlong 0 0.1n
let y1 = v(y1p) - v(y1n)
meas tran y1_ref find y1 at=$&tlongs
let tol = abs(y1_ref - {$normal}.y1_start) * 1e-3
let err = abs(y1 - y1_ref)
meas tran t_settle when err=$&tol cross=last from=$&t0 to=$&tlongs
let settle_ns = (t_settle - t0) * 1e9
let step_v = y1_ref - {$normal}.y1_start
let ref_v = y1_ref
let left_pct = abs({$normal}.y1_end - y1_ref) / abs(step_v) * 100
let ycm_start = {$normal}.ycm_start
print settle_ns step_v ref_v left_pct ycm_start
.endc
.end
