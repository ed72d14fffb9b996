.. ----------------------------------------------------------------------------
.. short_powerdown.rst  short power-down during conversion
.. ----------------------------------------------------------------------------

====================
Short power-down run
====================

1 Run
=====

The wake-up testbench's whole circuit starts from the operating point with PD
high and is released as in the wake-up run. PD is asserted again during
conversion, a few cycles after VALID, and released about 1 us later, so that
the second wake-up starts from the state of a short power-down rather than
from leakage. The run goes on until 65 cycles after the second VALID. The
second release comes a whole number of cycles after the first, so both
releases fall at the same clock phase. The PD edges are listed below.

==========================  ==============================  =================
event                       cycles after the first release  time after it, us
==========================  ==============================  =================
PD falls, first release     0                               0
PD rises during conversion  17                              3.320
PD falls, second release    22                              4.297
==========================  ==============================  =================

The run is made at tt (3.3 V, 27 C) outside CI, on the schematic with the
drawn first integrator from its extraction.

2 Results
=========

The figures of the run are given below. A figure that a wake-up row holds is
judged against that row's limit, taken here after the second release.

===================================================================  ==========  ======================  =============================  =============
figure                                                               value       row                     limit                          verdict
===================================================================  ==========  ======================  =============================  =============
valid time after the first release, us                               2.2353      valid_time_project      at most 3                      met
valid time after the first release, us                               2.2353      valid_time              at most 20                     met
valid time after the first release, us                               2.2353      valid_time_stretch      at most 10                     met (stretch)
VALID falling after PD rises, ns                                     0.84969
PD high during conversion, us                                        0.97656
valid time after the second release, us                              2.2353      valid_time_project      at most 3                      met
valid time after the second release, us                              2.2353      valid_time              at most 20                     met
valid time after the second release, us                              2.2353      valid_time_stretch      at most 10                     met (stretch)
first integrator common mode at the second reset release, mV         0.24654     int1_state_at_release   at most 10                     met
second integrator common mode at the second reset release, mV        2.0875      int2_state_at_release   at most 10                     met
VCM at the second reset release, mV                                  0.18583     vcm_at_release          at most 1                      met
first integrator common mode at the end of the short power-down, V   -3.991e-06
second integrator common mode at the end of the short power-down, V  0.71226
corrected mean after the second VALID                                0.30024     corrected_mean_typical  at least 0.298, at most 0.302  met
corrected mean after the second VALID                                0.30024     corrected_mean_tt       at least 0.28, at most 0.32    met
corrected mean after the second VALID                                0.30024     corrected_mean          at least 0.28, at most 0.32    met
bitstream mean over the same window                                  0.3125
CPU time of the run, s                                               1231.9
===================================================================  ==========  ======================  =============================  =============

This page was written by ``make short-pd`` from ``build/short_pd/tt.log``.
