.. ----------------------------------------------------------------------------
.. ramp_bench.rst  supply ramp testbench and its runs
.. ----------------------------------------------------------------------------

=====================
Supply ramp testbench
=====================

1 Testbench
===========

``benches/ramp.spice`` ramps AVDD and DVDD from 0 V with PD held high, first
AVDD and then DVDD, and then the other way round. It simulates the whole
macro (``cells/ashdelta.spice``) on transistors, with the wake-up sequencer
as the kit's standard cells (``build/wake_seq_cells.spice``, built by ``make
logic``), so that the flops power up as the cells do and PD is their only
reset. The stimulus is given in the table below.

=================  ===========================================================
signal             stimulus
=================  ===========================================================
first supply       0 V to its level from 0.5 us to 2.5 us, through 1 ohm
second supply      0 V to its level from 3 us to 5 us, through 1 ohm
VREFP, VREFN       2.3 V and 0.7 V, ramped with AVDD, through 100 ohm
VINP, VINN         full scale (2.3 V and 0.7 V), ramped with AVDD, through 500 ohm
PD                 equal to DVDD at every instant, through 50 ohm
CLK                5.12 MHz at the DVDD of the moment, through 50 ohm
=================  ===========================================================

The current from AVDD, DVDD, both references and both inputs is averaged over
five clock cycles from 6 us. VALID is watched from the moment DVDD reaches
half its level to the end of the run. Both orders run in one deck, one after
the other, by ``alterparam`` and ``reset``.

2 Results
=========

The rows ``ramp_current_avdd_first`` and ``ramp_current_dvdd_first`` hold the
current to the power-down limit of 2 uA, and ``ramp_valid_low`` holds VALID
within 0.1 V of ground. The figures from ``signoff sim signoff/ashdelta.toml
ramp`` are given below, all on the schematic.

=======  ======================  ======================  ===================
corner   AVDD first, uA          DVDD first, uA          VALID highest, V
=======  ======================  ======================  ===================
tt       0.0149                  0.0180                  2.6e-5
slow     0.0078                  0.0091                  3.3e-3
fast     0.584                   0.589                   3.1e-5
=======  ======================  ======================  ===================

At fast 0.545 uA of the current is drawn from DVDD by the sequencer's cells,
as in the powerdown bench.

3 Runs
======

Each run of the deck is listed below. ngspice started every run from 0 V on
both supplies, so no raised starting supply was needed. The deck as committed
is that of run 2, which takes 12 to 20 minutes a corner on one core.

=======  ======  ================================================  ==================================================
run      corner  settings                                          result
=======  ======  ================================================  ==================================================
1        tt      reltol 1e-3 and rshunt 1e12 as in the powerdown   both orders ran, rows met
                 deck, 1 ns step
1        slow    the same                                          both orders ran, rows met
1        fast    the same                                          AVDD first stopped with "timestep too small" at
                                                                   3.90 us (node avdd, DVDD at 0.59 V of its ramp),
                                                                   while DVDD first ran
2        fast    reltol 1e-4 from the configuration, 0.5 ns step   both orders ran, rows met
2        tt      the same                                          both orders ran, rows met
2        slow    the same                                          both orders ran, rows met
=======  ======  ================================================  ==================================================
