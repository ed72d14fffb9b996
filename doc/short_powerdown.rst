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
PD rises during conversion  39                              7.617
PD falls, second release    44                              8.594
==========================  ==============================  =================

The run is made at tt (3.3 V, 27 C) outside CI, on the schematic with the
drawn first integrator from its extraction.

2 Results
=========

No figures are available, because the run has not been made yet.

This page was written by ``python3 -m ashdelta.short_pd_doc
build/short_pd/tt.log doc/short_powerdown.rst`` from
``build/short_pd/tt.log``.
