* ----------------------------------------------------------------------------
* ashdelta.spice  modulator macro top level
* ----------------------------------------------------------------------------
.include modulator.spice

* The wake_seq subcircuit is supplied by the deck: co-simulated RTL in the
* wake-up run, the synthesised kit cells in the power-down run.
.subckt ashdelta avdd avss dvdd dvss vinp vinn vrefp vrefn clk pd bs valid

* sequencer, DVDD
xseq clk pd clk_run enable reset_int valid dvdd dvss wake_seq

* level shifters up
xlspd  pd        pd_a  pd_ab  dvdd avdd avss lspd
xlsclk clk_run   clk_a clk_ab dvdd avdd avss lsup
xlsen  enable    en_a  en_ab  dvdd avdd avss lsup
xlsrst reset_int rst_s rst_sb dvdd avdd avss lsup

* integrator reset
* The shifted PD also holds the reset, so that the integrators are shorted
* in power-down whatever the sequencer's state, also while DVDD is absent.
xrgpa  rgt    rst_s  avdd   avdd sg13_hv_pmos w=10u l=0.4u  ng=2
xrgpb  rst_ab pd_a   rgt    avdd sg13_hv_pmos w=10u l=0.4u  ng=2
xrgna  rst_ab rst_s  avss   avss sg13_hv_nmos w=2u  l=0.45u
xrgnb  rst_ab pd_a   avss   avss sg13_hv_nmos w=2u  l=0.45u
xrgip  rst_a  rst_ab avdd   avdd sg13_hv_pmos w=5u  l=0.4u
xrgin  rst_a  rst_ab avss   avss sg13_hv_nmos w=2u  l=0.45u

* bias and common mode
xbias vrefp vrefn vcm ib1 ib2 ib3 pd_a pd_ab avdd avss bias

* phases
xclk clk_a en_a phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db avdd avss clkgen

* loop
xmod vinp vinn vrefp vrefn vcm q qb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ rst_a rst_ab ib1 ib2 ib3 pd_a pd_ab avdd avss modulator

* bitstream down to DVDD
xlsbs q bs dvdd avss lsdn

* supply decoupling, 10 pF and 4 pF
xdeca avdd avss cap_cmim w=81.6u l=81.6u
xdecd dvdd dvss cap_cmim w=51.6u l=51.6u

* wire estimates
* Phase lines cross the macro to both integrators, about 600 um each.
cphi1  phi1  avss 60f
cphi1b phi1b avss 60f
cphi1d phi1d avss 60f
cphi1db phi1db avss 60f
cphi2  phi2  avss 60f
cphi2b phi2b avss 60f
cphi2d phi2d avss 60f
cphi2db phi2db avss 60f
cvcm   vcm   avss 80f
.ends ashdelta
