ota2 output range with the CMFB acting, in int2
* ----------------------------------------------------------------------------
* ota2_range.spice  ota2 incremental gain against swing, in int2
* ----------------------------------------------------------------------------
.include cells/int2.spice
.include cells/bias.spice

.param tclk = 195.3125n
.param trst = {3 * tclk}
.param drive = 0.3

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
* VCM source alone sets vcm. The spare outputs sink from avdd.
xbias  vrefp vrefn vcm_bias ib    avdd  avdd  pd    pdb   avdd  0     bias

* ---------------------------------------------------------- phases ----------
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

* Both reference switches stay open, so only Cs2b moves charge and y2 steps
* by half the input each cycle.
vselp  selp    0 0
vselpb selpb   0 {vdd}
vseln  seln    0 0
vselnb selnb   0 {vdd}

* reset for three cycles, released in the gap before a sampling phase
vrst   nrst    0 pwl(0 {vdd} {trst-2n} {vdd} {trst-1n} 0)
vrstb  nrstb   0 pwl(0 0 {trst-2n} 0 {trst-1n} {vdd})
rrst   nrst    rst    50
rrstb  nrstb   rstb   50

* ------------------------------------------------------------- input --------
* y1 held at drive volts differential, so y2 ramps by drive/2 a cycle
vinp   ninp    0 {1.5 + drive / 2}
vinn   ninn    0 {1.5 - drive / 2}
rinp   ninp    inp    500
rinn   ninn    inn    500

* ------------------------------------------------------------- circuit ------
xi2    inp   inn   vrefp vrefn vcm   y2p   y2n   phi1  phi1b phi1d phi1db
+      phi2  phi2b phi2d phi2db selp  selpb seln  selnb rst   rstb  ib    pd
+      pdb   avdd  0     int2

* The comparator's preamplifier gates are estimated here.
ccmpp  y2p   0     50f
ccmpn  y2n   0     50f

* The 10 Gohm shunts define the charge-held nodes, so the operating point
* converges without the transient fallback.
.options rshunt=1e10

.save v(y2p) v(y2n) v(xi2.sump) v(xi2.sumn)

* ---------------------------------------------------------- measurement -----
* At the end of each phi2 the incremental gain is the step of the output over
* the step of the summing-node difference. The range is the largest swing,
* each side, up to which every step from the centre keeps 40 dB.
.control
set num_threads=1
let tclk = 195.3125e-9
let cycles = 20
let tstop = 3 * tclk + cycles * tclk
let bound = vector(2)
let side = 0
foreach level 0.3 -0.3
  alterparam drive = $level
  reset
  tran 0.2n $&tstop 0 0.2n
  let vod = v(y2p) - v(y2n)
  let vsum = v(xi2.sump) - v(xi2.sumn)
  let out = vector(cycles + 1)
  let err = vector(cycles + 1)
  let k = 0
  while k <= cycles
    let at = 2.5 * tclk + k * tclk + 90e-9
    meas tran out_k find vod at=$&at
    meas tran err_k find vsum at=$&at
    let out[k] = out_k
    let err[k] = err_k
    let k = k + 1
  end
  let reach = 0
  let k = 1
  while k <= cycles
    let step_out = abs(out[k] - out[k - 1])
    let step_err = abs(err[k] - err[k - 1])
    if step_out < 100 * step_err
      break
    end
    let reach = abs(out[k]) / 2
    let k = k + 1
  end
  let bound[side] = reach
  let side = side + 1
end
let range_v = min(bound[0], bound[1])
let range_pos_v = bound[0]
let range_neg_v = bound[1]
print range_v range_pos_v range_neg_v
.endc
.end
