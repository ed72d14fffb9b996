comparator testbench
* ----------------------------------------------------------------------------
* comparator.spice  resolve time, hysteresis and supply current
* ----------------------------------------------------------------------------
.include cells/bias.spice

.param period=195.3125n half=97.65625n t0=10n
.param tr0={t0+5*period} tr1={t0+35*period} tr2={t0+65*period}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The comparator has its own AVDD source so that idd covers it alone.
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vaux  aux_s 0 {vdd}
raux  aux_s aux 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vavss avss 0 0

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* The bias cell runs from aux, so idd covers the comparator alone. Its VCM
* output goes to a node of its own, and the spare outputs sink from aux.
vrefp refp_s 0 2.3
rrefp refp_s vrefp 100
vrefn refn_s 0 0.7
rrefn refn_s vrefn 100
vpdb  pdb_s 0 {vdd}
rpdb  pdb_s pdb 50
rpd   avss pd 50
xbias vrefp vrefn vcm_bias ib aux aux pd pdb aux avss bias

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
* clk stands for phi1 from clkgen (AVDD levels through 50 ohm, 1 ns
* edges). The input changes in the middle of each low half to -20 mV,
* +1 mV, +20 mV and -1 mV, then ramps from -3 to +3 mV and back over 30
* cycles each way.
vclk  clk_s 0 pulse(0 {vdd} {t0} 1n 1n {half-1n} {period})
rclk  clk_s clk 50
.param tc={half/2}
vdiff dif 0 pwl(0 -20m
+  {t0+period-tc} -20m {t0+period-tc+1n} 1m
+  {t0+2*period-tc} 1m {t0+2*period-tc+1n} 20m
+  {t0+3*period-tc} 20m {t0+3*period-tc+1n} -1m
+  {t0+4*period-tc} -1m {t0+4*period-tc+1n} -3m
+  {tr0} -3m {tr1} 3m {tr2} -3m)
einp  inp_s 0 vol='1.5+v(dif)/2'
einn  inn_s 0 vol='1.5-v(dif)/2'
rinp  inp_s inp 500
rinn  inn_s inn 500

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------
xdut  inp inn clk q qb ib avss aux avdd avss comparator
xsel  q avss selp selpb seln selnb aux avss dacsel
xbs   q bs dvdd avss lsdn

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* start with q high, so the first strobe must move it
.ic v(xdut.l1)={vdd} v(xdut.l2)=0

.csparam mid={vdd/2} t1={t0+period-5n} t3={t0+3*period-5n}
.csparam tup={tr0} tdn={tr1} ta={t0+10*period} tb={t0+30*period}
.save v(clk) v(q) v(dif) i(vavdd)
.control
set num_threads=1
tran 0.1n 12.8u
meas tran resr trig v(clk) val=$&mid td=$&t1 rise=1 targ v(q) val=$&mid td=$&t1 rise=1
meas tran resf trig v(clk) val=$&mid td=$&t3 rise=1 targ v(q) val=$&mid td=$&t3 fall=1
meas tran vup  find v(dif) when v(q)=$&mid rise=1 td=$&tup
meas tran vdn  find v(dif) when v(q)=$&mid fall=1 td=$&tdn
meas tran iavg avg i(vavdd) from=$&ta to=$&tb
let resolve_ns = 1e9*max(resr, resf)
let hyst_mv = 1e3*abs(vup - vdn)
let offset_mv = 1e3*(vup + vdn)/2
let idd_ua = -1e6*iavg
print resolve_ns hyst_mv offset_mv idd_ua
.endc
.end
