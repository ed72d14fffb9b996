bias start-up testbench
* ----------------------------------------------------------------------------
* startup.spice  bias start after PD release and supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* AVDD and the references ramp from 0 with PD high (1 to 11 us). PD is
* released at 20 us (ramp case), asserted at 30 us and released again at
* 35 us with the supplies up (PD case). The references ramp with AVDD because
* the divider's PMOS switch would forward-bias its well with VREFP present
* and AVDD at 0 V.
vavdd avdd_s 0 pwl(0 0 1u 0 11u {vdd})
ravdd avdd_s avdd 1
vavss avss_s 0 0
ravss avss_s avss 1

vrefp vrefp_s 0 pwl(0 0 1u 0 11u 2.3)
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 pwl(0 0 1u 0 11u 0.7)
rrefn vrefn_s vrefn 100

vpd  pd_s  0 pwl(0 0 1u 0 11u {vdd} 20u {vdd} 20.001u 0 30u 0 30.001u {vdd} 35u {vdd} 35.001u 0)
rpd  pd_s  pd  50
vpdb pdb_s 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0 35u 0 35.001u {vdd})
rpdb pdb_s pdb 50

* ----------------------------------------------------------------------------
* bias and consumer loads
* ----------------------------------------------------------------------------
xdut vrefp vrefn vcm ib1 ib2 ib3 pd pdb avdd avss bias

xl1 d1  d1  avdd avdd sg13_hv_pmos w=10u l=2u ng=2
vm1 d1  ib1 0
xl2 ib2 ib2 avdd avdd sg13_hv_pmos w=10u l=2u ng=2
xl3 ib3 ib3 avdd avdd sg13_hv_pmos w=10u l=2u ng=2

.save v(vcm) v(ib1) i(vm1) i(vavdd) i(vrefp) i(vrefn) v(pd)

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 2n 45u 0 5n

* ramp case
meas tran ib_final_b avg i(vm1) from=28u to=30u
let err_b = abs(i(vm1) - ib_final_b) / ib_final_b
let bad_b = (time gt 20.0005u) * (time lt 30u) * (err_b gt 0.01)
let start_ramp_us = (vecmax(bad_b * time) - 20.0005u) * 1e6

* PD case
meas tran ib_final_a avg i(vm1) from=43u to=45u
let err_a = abs(i(vm1) - ib_final_a) / ib_final_a
let bad_a = (time gt 35.0005u) * (time lt 45u) * (err_a gt 0.01)
let start_pd_us = (vecmax(bad_a * time) - 35.0005u) * 1e6

let start_us = (start_pd_us gt start_ramp_us) * start_pd_us + (start_pd_us le start_ramp_us) * start_ramp_us
let ib_ua = ib_final_a * 1e6

* currents, with the 30 uA sunk from the loads
meas tran iavdd_on  avg i(vavdd) from=28u to=30u
meas tran irefp_on  avg i(vrefp) from=28u to=30u
let iq_ua = -(iavdd_on + irefp_on) * 1e6
let ileak = abs(i(vavdd)) + abs(i(vrefp)) + abs(i(vrefn))
meas tran ipd avg ileak from=16u to=20u
let ipd_na = ipd * 1e9

meas tran vcm_end avg v(vcm) from=44u to=45u
let vcm_v = vcm_end

echo "start_us = $&start_us"
echo "start_pd_us = $&start_pd_us"
echo "start_ramp_us = $&start_ramp_us"
echo "ib_ua = $&ib_ua"
echo "vcm_v = $&vcm_v"
echo "ipd_na = $&ipd_na"
echo "iq_ua = $&iq_ua"
.endc

.end
