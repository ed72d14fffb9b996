ramp: supplies ramp in either order with PD high
* ----------------------------------------------------------------------------
* ramp.spice  supply ramps in power-down, whole macro
* ----------------------------------------------------------------------------
.include cells/ashdelta.spice
.include build/wake_seq_cells.spice

.param period = 195.3125n
.param refp = 2.3
.param refn = 0.7
.param ramp = 2u
.param settle = 6u

* start of each ramp, set for each order by the control section
.param avdd_at = 0.5u
.param dvdd_at = 3u

* The off stacks of the clock generator float at slow, so every node gets
* 1 Tohm to ground (at most 3.6 pA a node, counted in the figure). KLU
* takes a sixth off the run at the same figures.
.options rshunt=1e12 klu

* ----------------------------------------------------------------------------
* supplies through 1 ohm
* ----------------------------------------------------------------------------
vavdd avdd_src 0 pwl(0 0 {avdd_at} 0 {avdd_at + ramp} {vdd})
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 pwl(0 0 {dvdd_at} 0 {dvdd_at + ramp} {dvdd})
rdvdd dvdd_src dvdd 1

* ----------------------------------------------------------------------------
* references and input
* ----------------------------------------------------------------------------
* They ramp with AVDD, so that no pin sits above an absent AVDD. The input
* is at full scale, the worst case for pin leakage.
vrefp refp_src 0 pwl(0 0 {avdd_at} 0 {avdd_at + ramp} {refp})
rrefp refp_src vrefp 100
vrefn refn_src 0 pwl(0 0 {avdd_at} 0 {avdd_at + ramp} {refn})
rrefn refn_src vrefn 100
vinp  inp_src  0 pwl(0 0 {avdd_at} 0 {avdd_at + ramp} {refp})
rinp  inp_src  vinp 500
vinn  inn_src  0 pwl(0 0 {avdd_at} 0 {avdd_at + ramp} {refn})
rinn  inn_src  vinn 500

* ----------------------------------------------------------------------------
* CLK running and PD high, both at the DVDD of the moment
* ----------------------------------------------------------------------------
vtick tick 0 pulse(0 1 {period / 2} 1n 1n {period / 2 - 1n} {period})
bclk  clk_src 0 v = v(dvdd_src) * v(tick)
rclk  clk_src clk 50
epd   pd_src 0 dvdd_src 0 1
rpd   pd_src pd 50

cbs    bs    0 200f
cvalid valid 0 200f

xtop avdd 0 dvdd 0 vinp vinn vrefp vrefn clk pd bs valid ashdelta

.save v(valid) v(avdd) v(dvdd) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vinp) i(vinn)

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Current is averaged over five clock cycles from 1 us after the second ramp
* ends. VALID is watched from the moment DVDD reaches half its level.
.csparam avg_from = {settle}
.csparam avg_till = {settle + 5 * period}
.csparam run_stop = {settle + 5 * period + 10n}
.csparam dvdd_half = {dvdd / 2}

.control
set num_threads=1

* order 1 ramps AVDD first, order 2 DVDD first
foreach order 1 2
  if $order = 1
    alterparam avdd_at = 0.5u
    alterparam dvdd_at = 3u
  else
    alterparam avdd_at = 3u
    alterparam dvdd_at = 0.5u
  end
  reset
  tran 0.5n $&run_stop
  meas tran iavdd avg i(vavdd) from=$&avg_from to=$&avg_till
  meas tran idvdd avg i(vdvdd) from=$&avg_from to=$&avg_till
  meas tran irefp avg i(vrefp) from=$&avg_from to=$&avg_till
  meas tran irefn avg i(vrefn) from=$&avg_from to=$&avg_till
  meas tran iinp  avg i(vinp)  from=$&avg_from to=$&avg_till
  meas tran iinn  avg i(vinn)  from=$&avg_from to=$&avg_till
  meas tran up when v(dvdd)=$&dvdd_half rise=1
  meas tran valid_max max v(valid) from=$&up to=$&run_stop
  let total_ua = (abs(iavdd) + abs(idvdd) + abs(irefp) + abs(irefn) + abs(iinp) + abs(iinn)) * 1e6
  let avdd_ua = abs(iavdd) * 1e6
  let dvdd_ua = abs(idvdd) * 1e6
  set total_{$order} = $&total_ua
  set avdd_{$order} = $&avdd_ua
  set dvdd_{$order} = $&dvdd_ua
  set valid_{$order} = $&valid_max
end

echo "ramp_avdd_first_ua = $total_1"
echo "ramp_avdd_first_avdd_ua = $avdd_1"
echo "ramp_avdd_first_dvdd_ua = $dvdd_1"
echo "valid_avdd_first_v = $valid_1"
echo "ramp_dvdd_first_ua = $total_2"
echo "ramp_dvdd_first_avdd_ua = $avdd_2"
echo "ramp_dvdd_first_dvdd_ua = $dvdd_2"
echo "valid_dvdd_first_v = $valid_2"
let valid_high = ($valid_1 gt $valid_2) * $valid_1 + ($valid_1 le $valid_2) * $valid_2
echo "valid_high_v = $&valid_high"
.endc
.end
