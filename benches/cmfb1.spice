* ----------------------------------------------------------------------------
* cmfb1.spice  int1 common-mode recovery in each phase
* ----------------------------------------------------------------------------
.include cells/int1.spice
.include cells/int2.spice
.include cells/bias.spice

.param tclk = 195.3125n
.param trun = {16 * tclk}
.param tup = {18 * tclk + 5n}
.param tdown = {18.5 * tclk + 5n}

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

* decision alternates every cycle, so y1 stays near zero
vselp  nselp   0 pulse(0 {vdd} {tclk/2} 1n 1n 92.5n {2*tclk})
vselpb nselpb  0 pulse({vdd} 0 {tclk/2} 1n 1n 92.5n {2*tclk})
vseln  nseln   0 pulse(0 {vdd} {1.5*tclk} 1n 1n 92.5n {2*tclk})
vselnb nselnb  0 pulse({vdd} 0 {1.5*tclk} 1n 1n 92.5n {2*tclk})
rselp  nselp   selp   50
rselpb nselpb  selpb  50
rseln  nseln   seln   50
rselnb nselnb  selnb  50

* reset for 16 cycles, so that the loop has settled before the kick
vrst   nrst    0 pwl(0 {vdd} {trun-2n} {vdd} {trun-1n} 0)
vrstb  nrstb   0 pwl(0 0 {trun-2n} 0 {trun-1n} {vdd})
rrst   nrst    rst    50
rrstb  nrstb   rstb   50

* ------------------------------------------------------------- input --------
vinp   ninp    0 1.5
vinn   ninn    0 1.5
rinp   ninp    inp    500
rinn   ninn    inn    500

* ------------------------------------------------------ common-mode step ----
* A 1 V step through 100 fF into each output of int1 moves its common mode
* by about 100 mV, four times the kick that a 0.1 V input common-mode error
* gives through Cs1 in one cycle. It rises 5 ns into phi1 and falls 5 ns into
* phi2. The two 100 fF capacitors are the bench's injection, not wire load.
.param kick = 1
vkick  nkick   0 pwl(0 0 {tup} 0 {tup+1n} {kick} {tdown} {kick} {tdown+1n} 0)
ckickp nkick   y1p    100f
ckickn nkick   y1n    100f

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

* The 10 Gohm shunts define the charge-held nodes, so the operating point
* converges without the transient fallback. They droop cmc by about 30 uV
* a cycle, which the CMFB refresh restores.
.options rshunt=1e10

.save v(y1p) v(y1n) v(y2p) v(y2n) v(xi1.cmc)

.control
set num_threads=1
let tclk = 195.3125e-9
let tup = 18 * tclk + 5e-9
let tdown = 18.5 * tclk + 5e-9
let tend1 = 18 * tclk + 91.5e-9
let tend2 = 18.5 * tclk + 91.5e-9
let tstop = 19 * tclk
let tlast = tstop - 0.2e-9

* The same run without the kick is the reference of each instant. Each
* window runs past its phase, so an error still above 1 mV at the phase end
* reads longer than the phase.
tran 0.2n $&tstop 0 0.2n
let cm1 = (v(y1p) + v(y1n)) / 2
let cm2 = (v(y2p) + v(y2n)) / 2
let tr = 16 * tclk - 5e-9
meas tran cm1_reset_end find cm1 at=$&tr
meas tran cm2_reset_end find cm2 at=$&tr
linearize cm1
set kicked = $curplot
alterparam kick = 0
reset
tran 0.2n $&tstop 0 0.2n
let cm1 = (v(y1p) + v(y1n)) / 2
linearize cm1
set quiet = $curplot
setplot $kicked
let err = abs(cm1 - {$quiet}.cm1)

* step in phi1
meas tran t_back1 when err=1m cross=last from=$&tup to=$&tdown
meas tran left1 find err at=$&tend1
meas tran ref1 find {$quiet}.cm1 at=$&tend1
* step in phi2
meas tran t_back2 when err=1m cross=last from=$&tdown to=$&tlast
meas tran left2 find err at=$&tend2
meas tran ref2 find {$quiet}.cm1 at=$&tend2
let recover_phi1_ns = (t_back1 - tup) * 1e9
let recover_phi2_ns = (t_back2 - tdown) * 1e9
let recover_ns = max(recover_phi1_ns, recover_phi2_ns)
let left_mv = max(left1, left2) * 1e3
let ref_phi1_v = ref1
let ref_phi2_v = ref2
meas tran kick_peak max err from=$&tup to=$&tend1
let kick_mv = kick_peak * 1e3
print recover_phi1_ns recover_phi2_ns recover_ns left_mv ref_phi1_v ref_phi2_v kick_mv
.endc
.end
