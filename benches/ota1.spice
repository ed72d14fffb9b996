* ----------------------------------------------------------------------------
* ota1.spice  ota1 gain and loop margins in int1
* ----------------------------------------------------------------------------
.include cells/bias.spice

* ------------------------------------------------------------- supplies -----
vsup   vsup  0     {vdd}
rsup   vsup  avdd  1
vdut   avdd  avddo 0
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
* VCM source alone sets vcm.
xbias  vrefp vrefn vcm_bias ib1   ib2   ib3   pd    pdb   avdd  0     bias

* ---------------------------------------------------------- open loop -------
* cmc is a charge-held node; its level comes through 1 Gohm from vcmcb,
* which the sweep below sets so that the output common mode sits at vcm.
vcmcb  ncmcb 0     0.8
rcmo   ncmcb cmco  1e9
vid    ninp  vcm   dc 0 ac 0.5
eidn   ninn  vcm   ninp vcm -1
xopen  ninp  ninn  olp   oln   cmco  vbco  ib1   pd    pdb   avddo 0     ota1
col    olp   0     1p
coln   oln   0     1p

* short-circuit outputs for gm
xgm    ninp  ninn  gmp   gmn   cmcg  vbcg  ib2   pd    pdb   avdd  0     ota1
vgmp   gmp   vcm   0
vgmn   gmn   vcm   0
rcmg   ncmcb cmcg  1e9

* ---------------------------------------------------------- phases ----------
vphi1  nphi1  0 {vdd}
vphi1b nphi1b 0 0
vphi1d nphi1d 0 {vdd}
vphi1db nphi1db 0 0
vphi2  nphi2  0 0
vphi2b nphi2b 0 {vdd}
vphi2d nphi2d 0 0
vphi2db nphi2db 0 {vdd}
vselp  nselp  0 0
vselpb nselpb 0 {vdd}
vrst   nrst   0 0
vrstb  nrstb  0 {vdd}
rphi1  nphi1  phi1  50
rphi1b nphi1b phi1b 50
rphi1d nphi1d phi1d 50
rphi1db nphi1db phi1db 50
rphi2  nphi2  phi2  50
rphi2b nphi2b phi2b 50
rphi2d nphi2d phi2d 50
rphi2db nphi2db phi2db 50
rselp  nselp  selp  50
rselpb nselpb selpb 50
rrst   nrst   rst   50
rrstb  nrstb  rstb  50
vseln  seln   0 0
vselnb selnb  0 {vdd}

* ------------------------------------------------- int1 around the probe ----
* Same network as int1, with the loop broken at the OTA outputs (a to b).
vin    ninpin vcm   0
rinp   ninpin xinp  500
rinn   vcm    xinn  500
xota   sump  sumn  outpa outna cmc   vbc   ib3   pd    pdb   avdd  0     ota1
xcmfb  outp  outn  cmc   vcm   vbc   phi1  phi1b phi2  phi2b rst   rstb  avdd  0     cmfb
rcmc   ncmcb cmc   1e9
rbsp   vcm   sump  1e9
rbsn   vcm   sumn  1e9

* Middlebrook probe, differential. T = (Tv Ti - 1) / (Tv + Ti + 2) with
* Tv = -v(a)/v(b) and Ti = i(vz)/(iinj - i(vz)), checked against a loop
* with a known gain.
vzp    outp  outpa dc 0 ac 0
vzn    outn  outna dc 0 ac 0
izp    0     outp  dc 0 ac 0
izn    0     outn  dc 0 ac 0

xcsp   topp  botp  cap_cmim w=18.3u l=18.3u
xs1tp  topp  vcm   phi1  phi1b avdd  0     tgate
xs1bp  botp  xinp  phi1d phi1db avdd 0     tgate
xs2tp  topp  sumn  phi2  phi2b avdd  0     tgate
xsrpp  botp  vrefp selp  selpb avdd  0     tgate
xsrnp  botp  vrefn seln  selnb avdd  0     tgate
xcsn   topn  botn  cap_cmim w=18.3u l=18.3u
xs1tn  topn  vcm   phi1  phi1b avdd  0     tgate
xs1bn  botn  xinn  phi1d phi1db avdd 0     tgate
xs2tn  topn  sump  phi2  phi2b avdd  0     tgate
xsrpn  botn  vrefn selp  selpb avdd  0     tgate
xsrnn  botn  vrefp seln  selnb avdd  0     tgate
xcip1  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip2  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip3  sumn  outp  cap_cmim w=18.3u l=18.3u
xcip4  sumn  outp  cap_cmim w=18.3u l=18.3u
xcin1  sump  outn  cap_cmim w=18.3u l=18.3u
xcin2  sump  outn  cap_cmim w=18.3u l=18.3u
xcin3  sump  outn  cap_cmim w=18.3u l=18.3u
xcin4  sump  outn  cap_cmim w=18.3u l=18.3u
xrstp  sumn  outp  rst   rstb  avdd  0     tgate
xrstn  sump  outn  rst   rstb  avdd  0     tgate
cwsp   sump  0     20f
cwsn   sumn  0     20f
cwop   outp  0     40f
cwon   outn  0     40f
cwtp   topp  0     10f
cwtn   topn  0     10f
cwbp   botp  0     15f
cwbn   botn  0     15f

* int2 sampling in phi1, the next stage
xcap   tapp  bapp  cap_cmim w=12.9u l=12.9u
xcan   tapn  bapn  cap_cmim w=12.9u l=12.9u
xcbp   tbpp  bbpp  cap_cmim w=12.9u l=12.9u
xcbn   tbpn  bbpn  cap_cmim w=12.9u l=12.9u
xa1tp  tapp  vcm   phi1  phi1b avdd  0     tgate
xa1tn  tapn  vcm   phi1  phi1b avdd  0     tgate
xa1bp  bapp  outp  phi1d phi1db avdd 0     tgate
xa1bn  bapn  outn  phi1d phi1db avdd 0     tgate
xb1tp  tbpp  vcm   phi1  phi1b avdd  0     tgate
xb1tn  tbpn  vcm   phi1  phi1b avdd  0     tgate
xb1bp  bbpp  outp  phi1d phi1db avdd 0     tgate
xb1bn  bbpn  outn  phi1d phi1db avdd 0     tgate
rbap   vcm   bapp  1e9
rban   vcm   bapn  1e9
rbbp   vcm   bbpp  1e9
rbbn   vcm   bbpn  1e9
rtap   vcm   tapp  1e9
rtan   vcm   tapn  1e9
rtbp   vcm   tbpp  1e9
rtbn   vcm   tbpn  1e9
cw2a   outp  0     30f
cw2b   outn  0     30f

* The 1 Tohm shunts define the nodes that the switches leave floating in
* each network, so every operating point converges without the transient
* fallback. Against the 1 Gohm bias feeds they shift cmc by 0.1 %.
.options rshunt=1e12

.save all

.control
set num_threads=1
op
let high = v(vsup)
set highv = $&high

* cmc level that puts the open-loop output common mode at vcm, swept down
* from 1.0 V: a first point at 0.5 V converges only through the transient
* fallback, and so does one at 1.1 V at ff, 3.0 V, 105 C, where the sweep
* then followed a railed branch. The level lies between 0.81 and 0.92 V.
dc vcmcb 1.0 0.5 -2m
meas dc cmc_coarse when v(olp)=1.5
let lo = cmc_coarse - 3m
let hi = cmc_coarse + 3m
dc vcmcb $&lo $&hi 10u
meas dc cmc_level when v(olp)=1.5
alter vcmcb dc = $&cmc_level
op

* open-loop gain, gm and current
alter vid ac = 0.5
ac dec 10 1 1e3
let gain = mag(v(olp) - v(oln))
let gm = mag(i(vgmp) - i(vgmn))
let gain_db = db(gain[0])
let gm_us = gm[0] * 1e6
print gain_db gm_us
alter vid ac = 0
op
let idd_ua = i(vdut) * 1e6
print idd_ua

* loop gain in each network: phi1, phi2, reset in phi1, reset in phi2
foreach net 1 2 3 4
  if $net = 1
    alter vphi1 dc = $highv
    alter vphi1b dc = 0
    alter vphi1d dc = $highv
    alter vphi1db dc = 0
    alter vphi2 dc = 0
    alter vphi2b dc = $highv
    alter vphi2d dc = 0
    alter vphi2db dc = $highv
    alter vselp dc = 0
    alter vselpb dc = $highv
    alter vrst dc = 0
    alter vrstb dc = $highv
  end
  if $net = 2
    alter vphi1 dc = 0
    alter vphi1b dc = $highv
    alter vphi1d dc = 0
    alter vphi1db dc = $highv
    alter vphi2 dc = $highv
    alter vphi2b dc = 0
    alter vphi2d dc = $highv
    alter vphi2db dc = 0
    alter vselp dc = $highv
    alter vselpb dc = 0
  end
  if $net = 3
    alter vphi1 dc = $highv
    alter vphi1b dc = 0
    alter vphi1d dc = $highv
    alter vphi1db dc = 0
    alter vphi2 dc = 0
    alter vphi2b dc = $highv
    alter vphi2d dc = 0
    alter vphi2db dc = $highv
    alter vselp dc = 0
    alter vselpb dc = $highv
    alter vrst dc = $highv
    alter vrstb dc = 0
  end
  if $net = 4
    alter vphi1 dc = 0
    alter vphi1b dc = $highv
    alter vphi1d dc = 0
    alter vphi1db dc = $highv
    alter vphi2 dc = $highv
    alter vphi2b dc = 0
    alter vphi2d dc = $highv
    alter vphi2db dc = 0
    alter vselp dc = $highv
    alter vselpb dc = 0
  end

  * voltage injection
  alter vzp ac = 0.5
  alter vzn ac = -0.5
  alter izp ac = 0
  alter izn ac = 0
  ac dec 20 10 10g
  let tv = -(v(outpa) - v(outna)) / (v(outp) - v(outn))
  set vplot = $curplot

  * current injection
  alter vzp ac = 0
  alter vzn ac = 0
  alter izp ac = 0.5
  alter izn ac = -0.5
  ac dec 20 10 10g
  let idiff = i(vzp) - i(vzn)
  let ti = idiff / (1 - idiff)
  let tloop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop) * 180 / pi
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph when tmag=1 fall=1
  let margin = 180 + phu
  let fmhz = fu / 1e6
  set pm_{$net} = $&margin
  set ugf_{$net} = $&fmhz
end

let pm_phi1_deg = $pm_1
let pm_phi2_deg = $pm_2
let pm_reset_deg = min($pm_3, $pm_4)
let pm_deg = min(pm_phi1_deg, min(pm_phi2_deg, pm_reset_deg))
let ugf_mhz = $ugf_2
let ugf_phi1_mhz = $ugf_1
let ugf_reset_mhz = max($ugf_3, $ugf_4)
print pm_phi1_deg pm_phi2_deg pm_reset_deg pm_deg
print ugf_mhz ugf_phi1_mhz ugf_reset_mhz
.endc
.end
