.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
ashdelta design notes
=====================

Each failure met while the first cut was designed is kept here with its cause
and its fix. The figures name the bench and corner that showed them, all on
the schematic.

1 Analog core
=============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - ota1 gain 57 dB (ota1 bench, tt)
     - NMOS cascodes at L = 0.5 um and sinks at L = 1 um left the folding
       side with too little output resistance
     - cascodes at L = 1 um, sinks 54/1.5 um, for 64.4 dB at tt
   * - ota1 gain 57 dB with the top PMOS sources in triode (0.06 to 0.17 V
       across them)
     - the cascode gate diode (vcp) sat too high
     - the diode resized to 2/1 um (ota1) and 1.5/1 um (ota2)
   * - vcp set by the difference of two currents
     - a PMOS from the ib mirror also fed the vcp diode and fought its NMOS
       sink
     - the extra PMOS removed
   * - cmfb reference vbc read 0 V
     - the PMOS that feeds the reference branch drove an unconnected node
     - reconnected to the reference branch
   * - ota1 gain read 0.55 dB when cmc was found by bisection of
       separate operating points
     - points where the output common mode is steep converge to railed
       solutions
     - the benches sweep cmc coarse then fine, following one solution branch
   * - ota2 bench stalled for over 10 minutes
     - 1 Tohm bias resistors on the floating inputs sent every DC point
       through gmin and source stepping
     - 1 Gohm in the bench, whose 64 Hz corner lies far below crossover
   * - loop-gain probe gave the wrong sign of phase
     - Middlebrook's injection formula was taken with the wrong sign
       convention
     - checked against a loop of known gain in a scratch deck, then used

2 Bias and sequencer
====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - bias current 12.5 uA at tt
     - the first rppd (130 um) was short
     - 145 um, for 10.4 uA at tt
   * - start-up drew 0.92 uA while running
     - the weak pull-up at 0.5/50 um
     - 0.5/100 um, about 0.46 uA
   * - sequencer outputs unknown in co-simulation, one cycle short
     - Icarus sees no edge on a PD that is already high at time zero
     - a simulation-only copy of PD, replayed 1 ps after the start, resets
       the flops; synthesis does not see it
   * - eight clock gates on CLK after synthesis
     - the flop mapping put a NAND on CLK for each falling-edge flop
     - an ``opt`` pass after mapping merges them, and the netlist step counts
       the cells on CLK and fails above one
   * - a voltage source in the synthesised netlist
     - ``write_spice`` wrote a jumper for the simulation-only PD copy
     - ``opt_clean -purge`` before writing
   * - gate-level check stopped with "timestep too small" on DVDD
     - a 1 ohm supply with no capacitance on the net
     - the macro carries 4 pF of cap_cmim decoupling on DVDD and 10 pF on
       AVDD
   * - CLK to clk_run 1.36 ns in co-simulation
     - d_cosim and adc_bridge default to 1 ns delays
     - 50 ps and 20 ps, close to the gate level (0.66 ns)

3 Whole circuit
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - operating point of the whole macro went to NaN in gmin stepping
       (wakeup, tt)
     - in power-down the sampling top plates, CMFB capacitors and latch
       nodes have no DC path, so the matrix is singular
     - ``.options rshunt=1e12`` in the whole-circuit decks (3 pA a node)
   * - operating point still failed at reltol 1e-4
     - latch nodes of the shifters and the clock generator do not converge at
       the tighter tolerance
     - the whole-circuit decks run at the default reltol of 1e-3; the block
       benches keep 1e-4
   * - a supply ramp from zero with ``uic`` stopped at 265 ns with
       "timestep too small"
     - every latch passes through its metastable point during the ramp
     - the run starts from the operating point with PD high instead
   * - 3 us of the whole circuit took 294 s of CPU (wakeup, tt)
     - ngspice cuts trtol to 1 when XSPICE devices are present, and the
       device load takes 80 % of the time for 422 PSP instances
     - open: raising trtol for the XSPICE devices (``xtrtol``) to 3 or 7
       stopped at 1.08 us with "timestep too small", so the default stays
