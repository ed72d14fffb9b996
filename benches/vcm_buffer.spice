vcm_buffer: VCM buffer output resistance, loop margin, top-plate kick and start from power-down
* ----------------------------------------------------------------------------
* vcm_buffer.spice  VCM buffer of the bias cell
* ----------------------------------------------------------------------------

.param period = 195.3125n
.param refp   = 2.3
.param refn   = 0.7
.param away   = 1.2

* Top plates, divider and buffer nodes float wherever a switch or power-down
* opens them, so every node gets 1 Tohm to ground (as the whole-circuit decks).
.options rshunt=1e12

* ----------------------------------------------------------------------------
* running cell with the switched top plates
* ----------------------------------------------------------------------------
vdda   nvdda  0      {vdd}
rdda   nvdda  avdda  1
vrpa   nrpa   0      {refp}
rrpa   nrpa   vrefpa 100
vrna   nrna   0      {refn}
rrna   nrna   vrefna 100
vpda   npda   0      0
rpda   npda   pda    50
vpdba  npdba  0      {vdd}
rpdba  npdba  pdba   50

xrun   vrefpa vrefna vcma ib1a ib2a ib3a pda pdba avdda 0 bias
xl1a   ib1a   ib1a   avdda avdda sg13_hv_pmos w=10u l=2u ng=2
xl2a   ib2a   ib2a   avdda avdda sg13_hv_pmos w=10u l=2u ng=2
xl3a   ib3a   ib3a   avdda avdda sg13_hv_pmos w=10u l=2u ng=2
cwa    vcma   0      80f
iout   0      vcma   dc 0 ac 0

* phases at 5.12 MHz, 2 ns apart, switching from 1 us
vphi1  nphi1  0 pulse(0 {vdd} {1u + 2n} 1n 1n {period / 2 - 6n} {period})
vphi1b nphi1b 0 pulse({vdd} 0 {1u + 2n} 1n 1n {period / 2 - 6n} {period})
vphi2  nphi2  0 pulse(0 {vdd} {1u + period / 2 + 2n} 1n 1n {period / 2 - 6n} {period})
vphi2b nphi2b 0 pulse({vdd} 0 {1u + period / 2 + 2n} 1n 1n {period / 2 - 6n} {period})
rphi1  nphi1  phi1  50
rphi1b nphi1b phi1b 50
rphi2  nphi2  phi2  50
rphi2b nphi2b phi2b 50

* The top plates go to a node 0.3 V below vcm in phi2, well beyond the
* summing nodes' common-mode offset, and back to vcm in phi1.
vaway  naway  0      {away}
raway  naway  away   100
xcs1p  ts1p   0      cap_cmim w=18.3u l=18.3u
xcs1n  ts1n   0      cap_cmim w=18.3u l=18.3u
xcsap  tsap   0      cap_cmim w=12.9u l=12.9u
xcsan  tsan   0      cap_cmim w=12.9u l=12.9u
xcsbp  tsbp   0      cap_cmim w=12.9u l=12.9u
xcsbn  tsbn   0      cap_cmim w=12.9u l=12.9u
xv1p   ts1p   vcma   phi1 phi1b avdda 0 tgate
xv1n   ts1n   vcma   phi1 phi1b avdda 0 tgate
xvap   tsap   vcma   phi1 phi1b avdda 0 tgate
xvan   tsan   vcma   phi1 phi1b avdda 0 tgate
xvbp   tsbp   vcma   phi1 phi1b avdda 0 tgate
xvbn   tsbn   vcma   phi1 phi1b avdda 0 tgate
xa1p   ts1p   away   phi2 phi2b avdda 0 tgate
xa1n   ts1n   away   phi2 phi2b avdda 0 tgate
xaap   tsap   away   phi2 phi2b avdda 0 tgate
xaan   tsan   away   phi2 phi2b avdda 0 tgate
xabp   tsbp   away   phi2 phi2b avdda 0 tgate
xabn   tsbn   away   phi2 phi2b avdda 0 tgate

* ----------------------------------------------------------------------------
* loop broken at the feedback gate
* ----------------------------------------------------------------------------
* Copies of the buffer take the running cell's own divider and bias nodes, one
* with the 10 pF alone (phi2) and one with the top plates on it (phi1).
vddl   nvddl  0      {vdd}
rddl   nvddl  avddl  1
vpdbl  pdbl   0      {vdd}
vonl   onl    0      {vdd}
voffl  offl   0      0

xlp2   xrun.vdiv fb2 out2 xrun.vn pdbl avddl 0 vcmbuf
xcl2   out2   0      cap_cmim w=82u l=82u
cwl2   out2   0      80f
vz2    fb2    out2   dc 0 ac 0
iz2    0      fb2    dc 0 ac 0

xlp1   xrun.vdiv fb1 out1 xrun.vn pdbl avddl 0 vcmbuf
xcl1   out1   0      cap_cmim w=82u l=82u
cwl1   out1   0      80f
vz1    fb1    out1   dc 0 ac 0
iz1    0      fb1    dc 0 ac 0
xls1p  tl1p   0      cap_cmim w=18.3u l=18.3u
xls1n  tl1n   0      cap_cmim w=18.3u l=18.3u
xlsap  tlap   0      cap_cmim w=12.9u l=12.9u
xlsan  tlan   0      cap_cmim w=12.9u l=12.9u
xlsbp  tlbp   0      cap_cmim w=12.9u l=12.9u
xlsbn  tlbn   0      cap_cmim w=12.9u l=12.9u
xlv1p  tl1p   out1   onl offl avddl 0 tgate
xlv1n  tl1n   out1   onl offl avddl 0 tgate
xlvap  tlap   out1   onl offl avddl 0 tgate
xlvan  tlan   out1   onl offl avddl 0 tgate
xlvbp  tlbp   out1   onl offl avddl 0 tgate
xlvbn  tlbn   out1   onl offl avddl 0 tgate

* ----------------------------------------------------------------------------
* probe check on a loop of known gain
* ----------------------------------------------------------------------------
* T = gm (Z1 || (Rs + Z2)) Z2 / (Rs + Z2), with Z1 = 1 Mohm || 10 pF and
* Z2 = 100 kohm || 1 pF, broken between the two where neither side is open.
gk     ka     0      kb 0 1m
rk1    ka     0      1meg
ck1    ka     0      10p
vzk    kc     ka     dc 0 ac 0
izk    0      kc     dc 0 ac 0
rks    kc     kb     10k
rk2    kb     0      100k
ck2    kb     0      1p

* ----------------------------------------------------------------------------
* start from the power-down operating point, PD released at 1 us
* ----------------------------------------------------------------------------
vddp   nvddp  0      {vdd}
rddp   nvddp  avddp  1
vrpp   nrpp   0      {refp}
rrpp   nrpp   vrefpp 100
vrnp   nrnp   0      {refn}
rrnp   nrnp   vrefnp 100
vpdp   npdp   0      pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpdp   npdp   pdp    50
vpdbp  npdbp  0      pwl(0 0 1u 0 1.001u {vdd})
rpdbp  npdbp  pdbp   50

xpdn   vrefpp vrefnp vcmp ib1p ib2p ib3p pdp pdbp avddp 0 bias
xl1p   ib1p   ib1p   avddp avddp sg13_hv_pmos w=10u l=2u ng=2
xl2p   ib2p   ib2p   avddp avddp sg13_hv_pmos w=10u l=2u ng=2
xl3p   ib3p   ib3p   avddp avddp sg13_hv_pmos w=10u l=2u ng=2
cwp    vcmp   0      80f

.save v(vcma) v(vcmp) v(xrun.vdiv) v(xpdn.vdiv) i(vdda) i(vrpa) i(vddp)
.save v(out1) v(fb1) v(out2) v(fb2) v(ka) v(kc) i(vz1) i(vz2) i(vzk)

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let iref_ua = -i(vrpa) * 1e6
let iq_ua = -(i(vdda) + i(vrpa)) * 1e6
let vcm_v = v(vcma)
let divider_v = v(xrun.vdiv)
echo "iref_ua = $&iref_ua"
echo "iq_ua = $&iq_ua"
echo "vcm_v = $&vcm_v"
echo "divider_v = $&divider_v"

* output resistance at 1 Hz
alter iout ac = 1
ac lin 1 1 1
let rout_kohm = mag(v(vcma)) / 1e3
echo "rout_kohm = $&rout_kohm"
alter iout ac = 0

* loop gain with the top plates (1), on the 10 pF alone (2), known loop (3)
foreach net 1 2 3
  alter vz1 ac = 0
  alter vz2 ac = 0
  alter vzk ac = 0
  if $net = 1
    alter vz1 ac = 1
  end
  if $net = 2
    alter vz2 ac = 1
  end
  if $net = 3
    alter vzk ac = 1
  end
  ac dec 50 1 1g
  if $net = 1
    let tv = -v(out1) / v(fb1)
  end
  if $net = 2
    let tv = -v(out2) / v(fb2)
  end
  if $net = 3
    let tv = -v(ka) / v(kc)
  end
  set vplot = $curplot

  alter vz1 ac = 0
  alter vz2 ac = 0
  alter vzk ac = 0
  if $net = 1
    alter iz1 ac = 1
  end
  if $net = 2
    alter iz2 ac = 1
  end
  if $net = 3
    alter izk ac = 1
  end
  ac dec 50 1 1g
  if $net = 1
    let iv = i(vz1)
  end
  if $net = 2
    let iv = i(vz2)
  end
  if $net = 3
    let iv = i(vzk)
  end
  alter iz1 ac = 0
  alter iz2 ac = 0
  alter izk ac = 0
  let ti = iv / (1 - iv)
  let tloop = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tmag = mag(tloop)
  let tph = cph(tloop) * 180 / pi
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph when tmag=1 fall=1
  let margin = 180 + phu
  let fmhz = fu / 1e6
  set pm_{$net} = $&margin
  set ugf_{$net} = $&fmhz
  let t0 = tmag[0]
  set dc_{$net} = $&t0

  if $net = 3
    let s = j(2 * pi * real(frequency))
    let z1 = 1e6 / (1 + s * 1e6 * 10e-12)
    let z2 = 1e5 / (1 + s * 1e5 * 1e-12)
    let zl = 1e4 + z2
    let tknown = 1m * (z1 * zl / (z1 + zl)) * z2 / zl
    let kmag = mag(tknown)
    let kph = cph(tknown) * 180 / pi
    meas ac fk when kmag=1 fall=1
    meas ac phk find kph when kmag=1 fall=1
    let known = 180 + phk
    set pm_known = $&known
  end
end

let margin_phi1_deg = $pm_1
let margin_phi2_deg = $pm_2
let margin_deg = min(margin_phi1_deg, margin_phi2_deg)
let ugf_mhz = $ugf_2
let loop_gain_db = db($dc_2)
let probe_deg = $pm_3
let probe_known_deg = $pm_known

echo "margin_deg = $&margin_deg"
echo "margin_phi1_deg = $&margin_phi1_deg"
echo "margin_phi2_deg = $&margin_phi2_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
echo "probe_deg = $&probe_deg"
echo "probe_known_deg = $&probe_known_deg"

* top-plate kick and start from power-down
tran 0.2n 5u 0 1n

* kick: vcm at the end of phi1 against vcm just before phi1 rises, over the
* last ten cycles
let period = 195.3125n
let kick = 0
let k = 10
while k < 20
  let t1 = 1u + k * period + 2n
  let t2 = t1 + period / 2 - 5n
  meas tran va find v(vcma) at=$&t1
  meas tran vb find v(vcma) at=$&t2
  let d = abs(vb - va)
  if d > kick
    let kick = d
  end
  let k = k + 1
end
let kick_mv = kick * 1e3

* settling: last time vcm is more than 0.5 mV from its final value
meas tran vcm_final avg v(vcmp) from=4.5u to=5u
let off = abs(v(vcmp) - vcm_final)
let late = (time gt 1u) * (off gt 0.5m)
let settle_us = (vecmax(late * time) - 1u) * 1e6
meas tran vcm_pd find v(vcmp) at=0.9u
meas tran ipd avg i(vddp) from=0.2u to=0.9u
let ipd_na = abs(ipd) * 1e9

echo "kick_mv = $&kick_mv"
echo "settle_us = $&settle_us"
echo "vcm_pd_v = $&vcm_pd"
echo "ipd_na = $&ipd_na"
.endc

.end
