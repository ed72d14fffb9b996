lsup testbench
* ----------------------------------------------------------------------------
* lsup.spice  level shifters, CLK path and PD power-up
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

* The off stacks of the clkgen load float at slow, so every node gets
* 1 Tohm to ground for the operating point.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* CLK path, loaded by clkgen
* ----------------------------------------------------------------------------
vclk  clk_s 0 pulse(0 {dvdd} {t0} 1n 1n {half-1n} {period})
rclk  clk_s in 50
xdut  in out outb dvdd avdd avss lsup
xload out avss phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db avdd avss clkgen

* ----------------------------------------------------------------------------
* PD shifter with DVDD absent
* ----------------------------------------------------------------------------
* AVDD of this copy ramps over 2 us while its DVDD and input stay at 0 V.
vpdav avpd_s 0 pwl(0 0 2u {vdd})
rpdav avpd_s avpd 1
vpddv dvpd_s 0 0
rpddv dvpd_s dvpd 1
vpdin pdin_s 0 0
rpdin pdin_s pdin 50
xpd   pdin pdout pdoutb dvpd avpd avss lspd

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.csparam vddc={vdd} mid={vdd/2} dmid={dvdd/2} tm={t0+3*period-10n}
.save v(in) v(out) v(pdout) i(vpdav)
.control
set num_threads=1
tran 0.1n 3u

* out must be high in every high half and low in every low half
let flips = 1
let k = 0
while k < 6
  let th = 10n + k*195.3125n + 48.8n
  let tl = th + 97.65625n
  meas tran vh find v(out) at=$&th
  meas tran vl find v(out) at=$&tl
  if vh lt 0.9*vddc
    let flips = 0
  end
  if vl gt 0.1*vddc
    let flips = 0
  end
  let k = k + 1
end

meas tran inhigh  trig v(in)  val=$&dmid td=$&tm rise=1 targ v(in)  val=$&dmid td=$&tm fall=1
meas tran outhigh trig v(out) val=$&mid  td=$&tm rise=1 targ v(out) val=$&mid  td=$&tm fall=1
meas tran drise   trig v(in)  val=$&dmid td=$&tm rise=1 targ v(out) val=$&mid  td=$&tm rise=1
meas tran dfall   trig v(in)  val=$&dmid td=$&tm fall=1 targ v(out) val=$&mid  td=$&tm fall=1
let delay_ns = 1e9*max(drise, dfall)
let duty_ns = 1e9*abs(outhigh - inhigh)

meas tran pdhigh  min v(pdout) from=2.5u to=3u
meas tran ipd     avg i(vpdav) from=2.5u to=3u
let lspd_up = pdhigh gt 0.9*vddc
let lspd_ua = -1e6*ipd
print flips delay_ns duty_ns lspd_up lspd_ua
.endc
.end
