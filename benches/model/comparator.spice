model: comparator offset and hysteresis
* ----------------------------------------------------------------------------
* comparator.spice  comparator offset and hysteresis for the model
* ----------------------------------------------------------------------------
.include cells/bias.spice
.param period=195.3125n half=97.65625n t0=10n
.param tr0={t0+3*period} tr1={t0+13*period} tr2={t0+23*period}

* ----------------------------------------------------------------------------
* supplies, references and bias
* ----------------------------------------------------------------------------
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vavss avss 0 0
vrefp refp_s 0 2.3
rrefp refp_s vrefp 100
vrefn refn_s 0 0.7
rrefn refn_s vrefn 100
xbias vrefp vrefn vcmb ib ib2 ib3 avss avdd avdd avss bias

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* clk stands for phi1 (AVDD levels through 50 ohm, 1 ns edges). The input
* ramps from -1 to +1 mV and back over 10 cycles each way, 0.2 mV a strobe,
* the step of the comparator bench's own 30-cycle ramp.
vclk  clk_s 0 pulse(0 {vdd} {t0} 1n 1n {half-1n} {period})
rclk  clk_s clk 50
vdiff dif 0 pwl(0 -1m {tr0} -1m {tr1} 1m {tr2} -1m)
einp  inp_s 0 vol='1.5+v(dif)/2'
einn  inn_s 0 vol='1.5-v(dif)/2'
rinp  inp_s inp 500
rinn  inn_s inn 500

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------
xdut  inp inn clk q qb ib avss avdd avdd avss comparator
xsel  q avss selp selpb seln selnb avdd avss dacsel
xbs   q bs dvdd avss lsdn

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* start with q high, so that the first strobe at -1 mV must move it
.ic v(xdut.l1)={vdd} v(xdut.l2)=0

.csparam mid={vdd/2} tup={tr0} tdn={tr1}
.save v(clk) v(q) v(dif)
.control
set num_threads=1
tran 0.1n 4.7u
meas tran vup find v(dif) when v(q)=$&mid rise=1 td=$&tup
meas tran vdn find v(dif) when v(q)=$&mid fall=1 td=$&tdn
let hyst_mv = 1e3*abs(vup - vdn)
let offset_mv = 1e3*(vup + vdn)/2
print hyst_mv offset_mv
.endc
.end
