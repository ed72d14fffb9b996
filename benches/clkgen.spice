clkgen testbench
* ----------------------------------------------------------------------------
* clkgen.spice  clock generator phases, gap and enable
* ----------------------------------------------------------------------------
.param period=195.3125n half=97.65625n t0=10n

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vavss avss 0 0

* ----------------------------------------------------------------------------
* stimulus, DVDD levels through 50 ohm
* ----------------------------------------------------------------------------
* The enable of copy r rises just before a rising CLK edge, that of copy f
* just before a falling edge. Both are lowered near the end.
vclk  clk_s 0 pulse(0 {dvdd} {t0} 1n 1n {half-1n} {period})
rclk  clk_s clk 50
venr  enr_s 0 pwl(0 0 {t0+2*period-0.7n} 0 {t0+2*period+0.3n} {dvdd}
+                 {t0+6.3*period} {dvdd} {t0+6.3*period+1n} 0)
renr  enr_s enr 50
venf  enf_s 0 pwl(0 0 {t0+2*period+half-0.7n} 0 {t0+2*period+half+0.3n} {dvdd}
+                 {t0+6.3*period} {dvdd} {t0+6.3*period+1n} 0)
renf  enf_s enf 50

* ----------------------------------------------------------------------------
* shifters and clock generators
* ----------------------------------------------------------------------------
xlsc  clk  ckr  ckrb dvdd avdd avss lsup
xlsr  enr  enar enarb dvdd avdd avss lsup
xgr   ckr  enar phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db avdd avss clkgen
xlsc2 clk  ckf  ckfb dvdd avdd avss lsup
xlsf  enf  enaf enafb dvdd avdd avss lsup
xgf   ckf  enaf f1 f1b f1d f1db f2 f2b f2d f2db avdd avss clkgen

* ----------------------------------------------------------------------------
* phase loads
* ----------------------------------------------------------------------------
* Each complementary pair drives four tgates and an estimated wire load,
* which brings each line to about 0.5 pF. The far side of each switch
* returns to 1.4 V through 5 kohm.
vsw   sw 0 1.5
vfar  far 0 1.4
.subckt phaseload en enb sw far avdd avss
x1     sw b1 en enb avdd avss tgate
x2     sw b2 en enb avdd avss tgate
x3     sw b3 en enb avdd avss tgate
x4     sw b4 en enb avdd avss tgate
xr1    b1 far avss rppd w=0.5u l=10u b=0
xr2    b2 far avss rppd w=0.5u l=10u b=0
xr3    b3 far avss rppd w=0.5u l=10u b=0
xr4    b4 far avss rppd w=0.5u l=10u b=0
cwire1 en  avss 0.4p
cwire2 enb avss 0.37p
.ends phaseload
xl1  phi1  phi1b sw far  avdd avss phaseload
xl2  phi1d phi1db sw far avdd avss phaseload
xl3  phi2  phi2b sw far  avdd avss phaseload
xl4  phi2d phi2db sw far avdd avss phaseload
xl5  f1  f1b sw far  avdd avss phaseload
xl6  f1d f1db sw far avdd avss phaseload
xl7  f2  f2b sw far  avdd avss phaseload
xl8  f2d f2db sw far avdd avss phaseload

* ----------------------------------------------------------------------------
* feedback select on copy r
* ----------------------------------------------------------------------------
* q stands for the comparator and changes in the middle of each phi1.
vq    q_s 0 pulse(0 {vdd} {t0+half/2} 1n 1n {period-1n} {2*period})
rq    q_s q 50
xsel  q phi2d selp selpb seln selnb avdd avss dacsel
xl9   selp selpb sw far avdd avss phaseload
xl10  seln selnb sw far avdd avss phaseload

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Steady-state figures are taken from copy r in its fifth cycle, the
* first phases from both copies.
* Internal nodes of off stacks float at -40 C, and the operating point at
* ss and 3.0 V fails without a shunt conductance on every node.
.option rshunt=1e12
.csparam mid={vdd/2} ta={t0+4*period+half/2} tb={t0+4*period+3*half/2}
.csparam tc={t0+6.3*period+20n} td={t0+7.5*period} vddc={vdd}
.save v(phi1) v(phi1b) v(phi1d) v(phi2) v(phi2d) v(f1) v(f2) v(selp) v(seln)
.control
set num_threads=1
* The print step would also cap the time step, so the largest step is given.
tran 0.1n 1.5u 0 1n
rusage all
meas tran gap12   trig v(phi1d) val=$&mid td=$&ta fall=1 targ v(phi2) val=$&mid td=$&ta rise=1
meas tran gap21   trig v(phi2d) val=$&mid td=$&tb fall=1 targ v(phi1) val=$&mid td=$&tb rise=1
meas tran high1   trig v(phi1) val=$&mid td=$&tb rise=1 targ v(phi1) val=$&mid td=$&tb fall=1
meas tran high2   trig v(phi2) val=$&mid td=$&ta rise=1 targ v(phi2) val=$&mid td=$&ta fall=1
meas tran dly1    trig v(phi1) val=$&mid td=$&ta fall=1 targ v(phi1d) val=$&mid td=$&ta fall=1
meas tran dly2    trig v(phi2) val=$&mid td=$&tb fall=1 targ v(phi2d) val=$&mid td=$&tb fall=1
meas tran skew1   trig v(phi1) val=$&mid td=$&ta fall=1 targ v(phi1b) val=$&mid td=$&ta rise=1
meas tran first1r trig v(phi1) val=$&mid rise=1 targ v(phi1) val=$&mid fall=1
meas tran first2r trig v(phi2) val=$&mid rise=1 targ v(phi2) val=$&mid fall=1
meas tran first1f trig v(f1) val=$&mid rise=1 targ v(f1) val=$&mid fall=1
meas tran first2f trig v(f2) val=$&mid rise=1 targ v(f2) val=$&mid fall=1
meas tran selpr   trig v(phi2d) val=$&mid td=$&ta rise=1 targ v(selp) val=$&mid td=$&ta rise=1
meas tran selpf   trig v(phi2d) val=$&mid td=$&ta fall=1 targ v(selp) val=$&mid td=$&ta fall=1
meas tran selnr   trig v(phi2d) val=$&mid td=$&ta rise=1 targ v(seln) val=$&mid td=$&ta rise=1
meas tran selnf   trig v(phi2d) val=$&mid td=$&ta fall=1 targ v(seln) val=$&mid td=$&ta fall=1
meas tran phmax   max v(phi1) from=$&tc to=$&td
meas tran phdmax  max v(phi1d) from=$&tc to=$&td
meas tran ph2max  max v(phi2) from=$&tc to=$&td
meas tran ph2dmax max v(phi2d) from=$&tc to=$&td
let gap_ns = 1e9*min(gap12, gap21)
let phase_ns = 1e9*min(high1, high2)
let delay_d_ns = 1e9*dly1
let delay_d2_ns = 1e9*dly2
let skew_ns = 1e9*skew1
let first_phase_ns = 1e9*min(min(first1r, first2r), min(first1f, first2f))
let stopped = max(max(phmax, phdmax), max(ph2max, ph2dmax)) lt 0.1
let both = v(selp)*v(seln)
let sel_overlap = vecmax(both) gt 0.04*vddc*vddc
* only one select moves in a given cycle
let sel_rise_ns = 1e9*min(selpr, selnr)
let sel_fall_ns = 1e9*min(selpf, selnf)
print gap_ns phase_ns delay_d_ns delay_d2_ns skew_ns first_phase_ns stopped sel_rise_ns sel_fall_ns sel_overlap
.endc
.end
