* ----------------------------------------------------------------------------
* wake_seq_cosim.spice  wake-up sequencer, Icarus co-simulation
* ----------------------------------------------------------------------------
.subckt wake_seq clk pd clk_run enable reset_int valid dvdd dvss

* ----------------------------------------------------------------------------
* inputs, threshold at half of DVDD
* ----------------------------------------------------------------------------
ain [%vd(clk dvss) %vd(pd dvss)] [clk_d pd_d] bridge_in
.model bridge_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=20p fall_delay=20p

* ----------------------------------------------------------------------------
* power-down seen by Icarus
* ----------------------------------------------------------------------------
* Icarus starts its inputs at 0 and hears of an input only when it changes, so
* a PD that is high from the operating point never reaches it. A 0.2 ns low
* pulse on the digital copy of PD at 1 ns, inside the co-simulation only, lets
* it see PD rise. The PD pin and its shifter never see the pulse.
vstart start dvss pwl(0 0 1n 0 1.01n {dvdd} 1.2n {dvdd} 1.21n 0)
astart [%vd(start dvss)] [start_d] bridge_in
amask  [pd_d ~start_d] pd_seq start_mask
.model start_mask d_and rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* sequencer
* ----------------------------------------------------------------------------
* signoff links the Icarus image named under $ROOT into each run folder, and
* make builds it as build/wake_seq.vvp. d_cosim defaults to a 1 ns output
* delay. It is set to 500 ps, a whole number of the RTL's 100 ps ticks, so
* that the output ramps start 0.2 ns after the bench's 1 ns CLK edge ends.
* With 100 ps they ended 30 ps after it, and ngspice restarts after each
* breakpoint at a tenth of the gap to the next. CLK to clk_run is then about
* 0.8 ns, against 0.66 ns through the kit's gates.
aseq [clk_d pd_seq] [clk_run_d enable_d reset_int_d valid_d] null sequencer
.model sequencer d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/wake_seq.vvp"]

* ----------------------------------------------------------------------------
* outputs, edges and drive of an x1 cell
* ----------------------------------------------------------------------------
aout [clk_run_d enable_d reset_int_d valid_d] [%vd(clk_run_o dvss) %vd(enable_o dvss) %vd(reset_int_o dvss) %vd(valid_o dvss)] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n
rclk_run   clk_run_o   clk_run   1k
renable    enable_o    enable    1k
rreset_int reset_int_o reset_int 1k
rvalid     valid_o     valid     1k
.ends wake_seq
