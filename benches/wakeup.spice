wakeup: power-down release to valid and corrected mean, whole circuit
* ----------------------------------------------------------------------------
* wakeup.spice  whole-circuit wake-up at 0.3 of full scale
* ----------------------------------------------------------------------------
.include cells/ashdelta.spice
.include cells/wake_seq_cosim.spice

.param period = 195.3125n
.param release = 0.5u
.param xin = 0.3
.param refp = 2.3
.param refn = 0.7
.param ref_resistance = 100
.param vcm_in = {(refp + refn) / 2}
.param vdiff = {xin * (refp - refn)}

* The run ends 65 cycles after VALID. VALID comes about to_valid - 0.5 cycles
* after the release, and the bench sets to_valid from the sequencer's counts.
.param to_valid = 34
.csparam tstop = {release + (to_valid + 66) * period}

* Every node gets 5 Gohm to ground, at most 0.72 nA. Stack nodes between off
* devices are held by femtoamperes of leakage when cold, and with 1 Tohm the
* operating point with PD high failed every stepping method at slow; with
* 10 Gohm it still failed at ss, 3.6 V, -40 C, with KLU once the comparator
* had its bleed and with ngspice's own sparse solver once the start-up had
* its switch. With 5 Gohm and the sparse solver it converges by gmin
* stepping at every corner and crossing. The sparse solver takes the same
* time points as KLU and about a tenth more time. The operating point of the
* whole macro converges only at the default reltol.
.options rshunt=5e9 reltol=1e-3

* supplies through 1 ohm
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 1

* references through 100 ohm
vrefp refp_src 0 {refp}
rrefp refp_src vrefp {ref_resistance}
vrefn refn_src 0 {refn}
rrefn refn_src vrefn {ref_resistance}

* input through 500 ohm each side
vinp inp_src 0 {vcm_in + vdiff / 2}
rinp inp_src vinp 500
vinn inn_src 0 {vcm_in - vdiff / 2}
rinn inn_src vinn 500

* clock and power-down through 50 ohm, 1 ns edges
vclk clk_src 0 pulse(0 {dvdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_src clk 50
* The operating point holds PD high, so the run starts from the leakage state.
vpd pd_src 0 pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0)
rpd pd_src pd 50

* pad loads
cbs    bs    0 200f
cvalid valid 0 200f

xtop avdd 0 dvdd 0 vinp vinn vrefp vrefn clk pd bs valid ashdelta

.save v(pd) v(valid) v(clk) v(bs) v(refp_src) v(refn_src) v(avdd_src) v(dvdd_src)
+ i(vavdd) i(vdvdd) i(vrefp) i(vrefn)
+ v(xtop.xmod.y1p) v(xtop.xmod.y1n) v(xtop.phi1) v(xtop.phi2) v(xtop.phi2d) v(xtop.q) v(xtop.enable)
+ v(xtop.xmod.y2p) v(xtop.xmod.y2n) v(xtop.vcm) v(xtop.rst_a) v(xtop.pd_a)
+ v(xtop.xmod.phi1h) v(xtop.phi1d)

.control
set num_threads=1
* ngspice holds trtol at 1 while the deck has XSPICE devices. 7, its own
* default, runs through since clkgen's delays have no slow ramps, but moved
* the state at release by 0.55 mV from the run at 1 (fast); 5 holds every
* figure within 0.32 mV of it at tt and fast in 37,600 points.
set xtrtol=5
* The steps crowd after each CLK edge, so the largest step only paces the
* quiet rest of each phase.
tran 1n $&tstop 0 5n
rusage all

let pd = v(pd)
let valid = v(valid)
let clk = v(clk)
let bs = v(bs)
let y1p = v(xtop.xmod.y1p)
let y1n = v(xtop.xmod.y1n)
let refp_src = v(refp_src)
let refn_src = v(refn_src)
let avdd_src = v(avdd_src)
let dvdd_src = v(dvdd_src)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let irefp = -i(vrefp)
let irefn = -i(vrefn)
let phi1 = v(xtop.phi1)
let phi2 = v(xtop.phi2)
let phi2d = v(xtop.phi2d)
let q = v(xtop.q)
let enable = v(xtop.enable)
let y2p = v(xtop.xmod.y2p)
let y2n = v(xtop.xmod.y2n)
let vcm = v(xtop.vcm)
let rst = v(xtop.rst_a)
let pd_a = v(xtop.pd_a)
let phi1h = v(xtop.xmod.phi1h)
let phi1d = v(xtop.phi1d)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat pd valid clk bs y1p y1n refp_src refn_src avdd_src dvdd_src iavdd idvdd irefp irefn phi1 phi2 phi2d q enable y2p y2n vcm rst pd_a phi1h phi1d
.endc
.end
