* tt ref_resistance=1000.0
.temp 27
.param vdd=3.3
.param ref_resistance=1000.0
