# ----------------------------------------------------------------------------
# constraint.sdc  wake-up sequencer timing
# ----------------------------------------------------------------------------
current_design wake_seq

# clock, 5.12 MHz
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PD is asynchronous and released by the synchroniser, so it keeps only a
# bound to the resets and the clock gate and no hold or removal check.
set_input_delay 0 -clock clk [get_ports pd]
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# The enables change on the falling edge, and clkgen samples them on the next
# rising edge of the shifted clk_run. 20 ns covers the skew of the two level
# shifters and clkgen's setup time. clk_run is the clock itself and gets no
# output delay.
set_output_delay -max 20 -clock clk [get_ports {enable reset_int valid}]
set_output_delay -min 0  -clock clk [get_ports {enable reset_int valid}]
