powerdown: supply and reference current in power-down, clock running
* ----------------------------------------------------------------------------
* powerdown.spice  power-down current of the whole macro
* ----------------------------------------------------------------------------
.include cells/ashdelta.spice
.include build/wake_seq_cells.spice

.param period = 195.3125n
.param refp = 2.3
.param refn = 0.7

* The off stacks of the clock generator float at slow, so every node gets
* 1 Tohm to ground (at most 3.6 pA a node, counted in the figure).
.options rshunt=1e12 reltol=1e-3

* supplies through 1 ohm
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1

* references through 100 ohm
vrefp refp_src 0 {refp}
rrefp refp_src vrefp 100
vrefn refn_src 0 {refn}
rrefn refn_src vrefn 100

* input at full scale, the worst case for pin leakage
vinp inp_src 0 {refp}
rinp inp_src vinp 500
vinn inn_src 0 {refn}
rinn inn_src vinn 500

* clock running, PD held high
vclk clk_src 0 pulse(0 {dvdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_src clk 50
vpd pd_src 0 {dvdd}
rpd pd_src pd 50

cbs    bs    0 200f
cvalid valid 0 200f

xtop avdd 0 dvdd 0 vinp vinn vrefp vrefn clk pd bs valid ashdelta

.save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vinp) i(vinn) v(valid)

.control
set num_threads=1
tran 0.5n 3u
* five whole clock cycles after 2 us
let stop = 2u + 5 * 195.3125n
meas tran iavdd avg i(vavdd) from=2u to=$&stop
meas tran idvdd avg i(vdvdd) from=2u to=$&stop
meas tran irefp avg i(vrefp) from=2u to=$&stop
meas tran irefn avg i(vrefn) from=2u to=$&stop
meas tran iinp avg i(vinp) from=2u to=$&stop
meas tran iinn avg i(vinn) from=2u to=$&stop
meas tran valid_v max v(valid) from=2u to=$&stop
let ipd_ua = (abs(iavdd) + abs(idvdd) + abs(irefp) + abs(irefn) + abs(iinp) + abs(iinn)) * 1e6
let avdd_ua = abs(iavdd) * 1e6
let dvdd_ua = abs(idvdd) * 1e6
let ref_ua = (abs(irefp) + abs(irefn)) * 1e6
let pins_ua = (abs(iinp) + abs(iinn)) * 1e6
print ipd_ua avdd_ua dvdd_ua ref_ua pins_ua valid_v
.endc
.end
