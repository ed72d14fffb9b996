offsets testbench
* ----------------------------------------------------------------------------
* offsets.spice  ota1 and comparator offsets under mismatch
* ----------------------------------------------------------------------------
.include cells/bias.spice

.param period=195.3125n half=97.65625n t0=10n
.param refp=2.3 refn=0.7 fullscale={refp-refn}

* part 1 holds the ota1 network, part 2 the comparator, whose trial inputs
* are set by the search below
.param part=1 test_up=0 test_dn=0 kick=20m

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vavdd  avdd_s  0      {vdd}
ravdd  avdd_s  avdd   1
vdvdd  dvdd_s  0      {dvdd}
rdvdd  dvdd_s  dvdd   1
vavss  avss    0      0

vrefp  refp_s  0      {refp}
rrefp  refp_s  vrefp  100
vrefn  refn_s  0      {refn}
rrefn  refn_s  vrefn  100
vvcm   vcm_s   0      1.5
rvcm   vcm_s   vcm    100

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* static switch drive, which also holds the bias cell out of power-down
vhigh  high    0      {vdd}
rhigh  high    on     50
rlow   avss    off    50

* The bias cell's own VCM output goes to a node of its own, so the bench's
* VCM source alone sets vcm. The spare outputs sink from avdd.
xbias  vrefp vrefn vcm_bias ib    avdd  avdd  off   on    avdd  avss  bias

* ----------------------------------------------------------------------------
* ota1 in the phi2 network of int1
* ----------------------------------------------------------------------------
* The two parts are never simulated together. With both present each
* comparator search step took three times as long.
.if (part == 1)

* Switches are held in phi2 with selp high, so each Cs1 lies between its
* summing node and a reference. 1 Gohm across each Cint1 closes the loop at
* DC only, so outp less outn equals the input-referred offset within 1/A. cmc is charge-held in the macro. Here it comes through 1 Gohm
* from vcmcb, which the search below sets for an output common mode at vcm.
vcmcb  ncmcb   0      0.8
rcmc   ncmcb   cmc    1e9

xota   sump  sumn  outp  outn  cmc   vbc   ib    off   on    avdd  avss  ota1
xcmfb  outp  outn  cmc   vcm   vbc   off   on    on    off   off   on    avdd  avss  cmfb
rdcp   outp  sumn  1e9
rdcn   outn  sump  1e9

xcsp   topp  botp  cap_cmim w=18.3u l=18.3u
xs1tp  topp  vcm   off   on    avdd  avss  tgate
xs1bp  botp  vcm   off   on    avdd  avss  tgate
xs2tp  topp  sumn  on    off   avdd  avss  tgate
xsrpp  botp  vrefp on    off   avdd  avss  tgate
xsrnp  botp  vrefn off   on    avdd  avss  tgate
xcsn   topn  botn  cap_cmim w=18.3u l=18.3u
xs1tn  topn  vcm   off   on    avdd  avss  tgate
xs1bn  botn  vcm   off   on    avdd  avss  tgate
xs2tn  topn  sump  on    off   avdd  avss  tgate
xsrpn  botn  vrefn on    off   avdd  avss  tgate
xsrnn  botn  vrefp off   on    avdd  avss  tgate

xcip1  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip2  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip3  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip4  sumn  outp  cap_cmim w=18.3u l=18.3u
xcin1  sump  outn  cap_cmim w=18.3u l=18.3u
xcin2  sump  outn  cap_cmim w=18.3u l=18.3u
xcin3  sump  outn  cap_cmim w=18.3u l=18.3u
xcin4  sump  outn  cap_cmim w=18.3u l=18.3u
xrstp  sumn  outp  off   on    avdd  avss  tgate
xrstn  sump  outn  off   on    avdd  avss  tgate
.save v(outp) v(outn)

.else

* ----------------------------------------------------------------------------
* comparator strobed by phi1
* ----------------------------------------------------------------------------
* clk stands for phi1 at AVDD levels through 50 ohm with 1 ns edges, high
* for 93 ns of each period as clkgen gives it. lsup and clkgen are left out
* because they made each search step several times longer. The strobes on
* phi1 rising fall at t0 and 1, 2 and 3 periods later.
vphi1  phi1_s  0      pulse(0 {vdd} {t0} 1n 1n 91n {period})
rphi1  phi1_s  phi1   50
cphi1  phi1    avss   60f

* The input moves in the middle of each phi2: -kick for the first strobe,
* test_up for the second, +kick for the third and test_dn for the fourth.
* So test_up is judged from a low decision and test_dn from a high one.
.param tc1={t0+period-half/2} tc2={t0+2*period-half/2} tc3={t0+3*period-half/2}
vdif   dif     0      pwl(0 {-kick} {tc1} {-kick} {tc1+1n} {test_up} {tc2} {test_up}
+                         {tc2+1n} {kick} {tc3} {kick} {tc3+1n} {test_dn})
einp   inp_s   0      vol='1.5 + v(dif)/2'
einn   inn_s   0      vol='1.5 - v(dif)/2'
rinp   inp_s   inp    500
rinn   inn_s   inn    500

xdut   inp   inn   phi1  q     qb    ib    off   on    avdd  avss  comparator
xsel   q     avss  selp  selpb seln  selnb avdd  avss  dacsel
xbs    q     bs    dvdd  avss  lsdn
.save v(q) v(phi1) v(dif) v(xdut.pm) v(xdut.pn)

.endif

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Decisions are read 2 ns before the end of each phi1.
.csparam mid={vdd/2} fs={fullscale}
.csparam ta={t0+91n} tb={t0+period+91n}
.csparam tc={t0+2*period+91n} td={t0+3*period+91n} tstop={t0+3*period+100n}
.option rshunt=1e12 itl1=500 itl2=500

.control
set num_threads=1

* ota1 offset
* Both cmc sweeps run down, because a first point at 0.5 V converged only
* through the transient fallback in one of the 20 samples.
dc vcmcb 1.1 0.5 -2m
meas dc cmc_coarse when v(outp)=1.5
let lo = cmc_coarse - 3m
let hi = cmc_coarse + 3m
dc vcmcb $&hi $&lo -10u
meas dc cmc_level when v(outp)=1.5
set cmc_at = $&cmc_level
alter vcmcb dc = $cmc_at
op
let ota1_vos_fs = (v(outp) - v(outn)) / fs
let ota1_vos_mv = (v(outp) - v(outn)) * 1e3
let ota1_cm_v = (v(outp) + v(outn)) / 2
echo "ota1_vos_fs = $&ota1_vos_fs"
echo "ota1_vos_mv = $&ota1_vos_mv"
echo "ota1_cm_v = $&ota1_cm_v"
set ota1_first = $&ota1_vos_mv

* comparator trip points by bisection
* Step 0 checks that +-64 mV brackets both trip points, and each later step
* halves both intervals, to 0.125 mV. The preamplifier's output offset at
* the start of each step shows that the sample holds across the resets.
alterparam part = 2
set up_lo = -0.064
set up_hi = 0.064
set dn_lo = -0.064
set dn_hi = 0.064
set bad = 0
set drift = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10
  if $step = 0
    set try_up = $up_hi
    set try_dn = $dn_lo
  else
    let half_up = ($up_lo + $up_hi) / 2
    let half_dn = ($dn_lo + $dn_hi) / 2
    set try_up = $&half_up
    set try_dn = $&half_dn
  end
  alterparam test_up = $try_up
  alterparam test_dn = $try_dn
  reset
  tran 1n $&tstop
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  meas tran qc find v(q) at=$&tc
  meas tran qd find v(q) at=$&td
  meas tran prep find v(xdut.pm) at=0
  meas tran pren find v(xdut.pn) at=0
  let pre = prep - pren

  * the kicks must leave a low and a high decision
  if qa > mid
    set bad = 1
  end
  if qc < mid
    set bad = 1
  end
  if qb > mid
    set up_hi = $try_up
  else
    set up_lo = $try_up
  end
  if qd > mid
    set dn_hi = $try_dn
  else
    set dn_lo = $try_dn
  end
  if $step = 0
    set pre_first = $&pre
    if qb < mid
      set bad = 1
    end
    if qd > mid
      set bad = 1
    end
  else
    let shift = abs(pre - $pre_first) * 1e3
    if shift > $drift
      set drift = $&shift
    end
  end
end

let trip_up = ($up_lo + $up_hi) / 2
let trip_dn = ($dn_lo + $dn_hi) / 2
let comp_vos_fs = (trip_up + trip_dn) / 2 / fs
let comp_vos_mv = (trip_up + trip_dn) / 2 * 1e3
let comp_hyst_mv = (trip_up - trip_dn) * 1e3
if $bad = 0
  echo "comp_vos_fs = $&comp_vos_fs"
else
  echo "comparator search failed: a kick or the 64 mV bracket gave the wrong decision"
end
echo "comp_vos_mv = $&comp_vos_mv"
echo "comp_hyst_mv = $&comp_hyst_mv"
echo "comp_drift_mv = $drift"

* ota1 again after the resets
alterparam part = 1
reset
alter vcmcb dc = $cmc_at
op
let again = (v(outp) - v(outn)) * 1e3
let ota1_drift_mv = abs(again - $ota1_first)
echo "ota1_drift_mv = $&ota1_drift_mv"
.endc
.end
