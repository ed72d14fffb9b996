.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
ashdelta design notes
=====================

Each failure met while the macro was designed is kept here with its cause and
its fix. The figures name the bench and corner that showed them, on the
schematic unless the extracted layout is named.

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

3 Switches, clocks and shifters
===============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - tgate Ron 1147 ohm near 2.0 V at slow (scratch Ron deck)
     - the NMOS is nearly off there and the first PMOS was too narrow
     - NMOS 6/0.45 um and PMOS 16/0.4 um, for 644 ohm at slow
   * - phi1d fell 1.86 ns after phi1 at tt (clkgen bench)
     - the 30 um rppd of the delay was long
     - 24 um, for 1.59 ns at tt, 1.37 ns at fast and 1.86 ns at slow
   * - clkgen operating point failed at ss, -40 C, 3.0 V
     - the inner nodes of off series stacks in the NOR and NAND gates float
       when cold
     - ``.options rshunt=1e12`` in every deck that holds clkgen; the circuit
       is unchanged
   * - r3_cmc "vmax" warnings from the clkgen delays, and a whole-circuit
       run with a loosened XSPICE trtol that stopped with "timestep too
       small" while such a delay node swung
     - the rppd resistors of the four logic delays carry rail-to-rail
       levels, so a terminal sits up to AVDD above the resistor's bulk,
       outside the model's voltage range
     - open: a version with each delay made of a slow PMOS (1.7/1 um and
       1/1.1 um) charging the same 96 fF met the clkgen bench at every
       corner, but the whole-circuit wakeup run with it stopped with
       "timestep too small" at 3.7 us (tt), 2.4 us (slow) and 18.0 us
       (fast) at the default tolerances, where the rppd version runs
       through at every corner. The rppd delays stay until the cause is
       found
   * - singular matrix at a PSP gate in the clkgen bench load
     - one lumped wide device stood for the switch load, with a floating
       subcircuit node
     - the bench loads each phase with four real tgates returned through
       rppd
   * - clkgen bench ran past 10 minutes
     - a 0.02 ns print step also set the largest time step
     - 0.1 ns; the bench takes 8 to 11 minutes a corner
   * - comparator bench figures wrong in the first run
     - lsdn's dvdd pin was tied to AVDD in the deck
     - tied to DVDD; the figures at tt did not change

4 Whole circuit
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
   * - power-down current 791 uA at tt (powerdown, tt), 0.57 uA at fast
     - the comparator's NOR latch started at its metastable point (q = qb =
       0.96 V), so both NOR gates, the output inverters and dacsel conducted;
       at fast the transient pushed it off the point, at tt nothing did
     - pd clears the latch to q = 0 through a third input of one NOR gate;
       the operating point at tt then draws 3.7 nA from AVDD
   * - a supply ramp from zero with ``uic`` stopped at 265 ns with
       "timestep too small"
     - every latch passes through its metastable point during the ramp
     - the run starts from the operating point with PD high instead
   * - 3 us of the whole circuit took 294 s of CPU (wakeup, tt)
     - ngspice cuts trtol to 1 when XSPICE devices are present, and the
       device load takes 80 % of the time for 422 PSP instances
     - open: raising trtol for the XSPICE devices (``xtrtol``) to 2, 3 or
       7, the trapezoidal method, or ``chgtol=1e-13`` each stopped a run
       with "timestep too small" as a phase switched, also after the clkgen
       delays lost their resistors; ``xtrtol=7`` with a 0.2 ns largest step
       ran through but no faster. The default stays, and a wakeup run takes
       35 to 39 minutes of CPU a corner against the 8 minutes planned

5 Review repairs
================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - int1's output common mode 70 mV from its converting value at reset
       release (wakeup, fast)
     - the cmc node carries about 350 fF of sink gates besides Cc, so the
       50 fF refresh capacitor removes only a sixth of a charge error each
       cycle, and power-down leakage leaves volts of error
     - a 200 fF reset-boost capacitor per side in each CMFB, refreshed with
       Cs and shared only while rst is high
   * - cmfb1 recovery read 57 ns against the end of the kicked phase (tt)
     - the common mode itself drifts through the phase, so the end of the
       phase is no reference
     - the same run without the kick is the reference of each instant, for
       28.6 ns at tt
   * - settling read 912 ns with the held phi2 as reference (settle, tt)
     - the reference was sampled after the held phase had ended
     - the reference is taken 10 ns before the held phase ends, for 20.2 ns
       at tt
   * - block operating points reached only by the transient fallback
       (cmfb1, cmfb2, settle, ota1, ota2)
     - with the switches of one phase open, top plates, CMFB plates and the
       reset-boost mid nodes have no DC path at reltol 1e-4
     - 10 Gohm node shunts (1 Tohm in the OTA benches, whose 1 Gohm bias
       feeds the shunt would divide by 10 %)
   * - ota2 bench's cmc sweep fell back to a transient at its first point
     - at cmc = 0.5 V the output sits at the rail
     - the sweep runs from 1.1 V down
   * - a PD dip of 0.3 ns at 5 ns stopped the wakeup run at fast with
       "timestep too small" on avdd at 7.2 ns
     - the dip passed into the level shifter and the macro's supply loop
     - the start pulse moved onto the digital copy of PD inside the
       co-simulation, so the PD pin stays high from the operating point
   * - without any PD event Icarus reset nothing and VALID rose one cycle
       early (scratch co-simulation of the sequencer)
     - the shim starts Icarus's inputs at 0 and passes an input only when it
       changes
     - the start pulse above
   * - a bias that never started passed both start-up rows (startup, tt,
       planted-fault trial)
     - start_us is read against the bench's own final current, which is
       zero when the bias never starts
     - a ``bias_current`` row holds the final current between 5 and 20 uA
   * - a planted fault that cut the bias kick stopped the startup run at
       30 us with "timestep too small"
     - the zero-current bias met the next PD edge
     - the planted fault releases the kick from the wrong node instead, and
       runs through

6 Layout of the first integrator
================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - M2.b spacing errors with the generator's gate vias
     - the Metal2 gate bar lands 0.15 um from the source and drain strips
     - ``viagate 0`` with the script's own via stack and a 0.2 x 0.73 um
       Metal2 stub between the strips
   * - M2.d and M1.d area errors on gate pads at l = 0.5 um and on single
       gate contacts
     - the generator's pads are under the minimum area at short gates
     - every such pad widened (0.5 x 0.21 um Metal1, 0.43 x 0.22 um patch)
   * - devices placed off their intended positions
     - ``magic::gencell`` puts the lower left of the cell boundary at the box
     - the box is moved back by half the device size before the call
   * - sourcing ota1.tcl overwrote the caller's variables
     - code under ``namespace eval`` writes globals of the same name
     - the drawing runs inside a procedure
   * - pSD.i and pSD.j near the gates with ``topc 0``
     - the guard ring then sits too close to the gate end
     - both gate contact rows kept, with the script's own via1 on one
   * - guard rings misplaced, NW.f1, and LVS shorts of tgate's a to avdd
     - ``FIXED_BBOX`` is already in um and was scaled again
     - taken as it is
   * - V1.a and V1.b off-size cuts
     - label boxes of generated cells sit 2.5 nm off the 5 nm grid
     - positions taken from the label box's lower-left corner
   * - all ota1 pins found at one point
     - ``findlabel`` right after ``load`` fails silently
     - the box is set in the loaded cell first
   * - LVS short of outn to avdd
     - an OTA rail tap sat on the outn lane
     - taps moved east of the lanes, and the script stops when drops of two
       nets would touch
   * - a stale GDS could pass after a script error
     - batch Magic exits 0 after a Tcl error
     - ``make layout`` deletes the GDS first and checks each file afterwards

7 Mismatch, ramp and crossings benches
======================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the ramp bench stopped at fast with "timestep too small" on avdd at
       3.90 us, AVDD first, with DVDD at 0.59 V
     - the deck had taken reltol 1e-3 and a 1 ns step from the powerdown
       deck
     - the configuration's reltol of 1e-4 and a 0.5 ns step; both orders run
       from 0 V at every corner
   * - one bisection step of the offsets bench took 13.5 s
     - the ota1 network and the clock generator were in every transient
     - the ota1 part and the comparator part are separate ``.if`` blocks,
       and the comparator is strobed by a phi1-shaped source through 50 ohm
   * - the supply-order loop of the ramp bench ran DVDD first twice
     - ngspice's ``if`` took a string as a vector name
     - a numeric loop variable
   * - the ota1 bench at fs, 3.6 V, -40 C and the ota2 bench at ss, 3.6 V,
       -40 C gave no figure (crossings)
     - the cmc sweep started at 0.5 V, where the output sits at the rail,
       and fell back to a transient operating point on another branch
     - both benches sweep cmc from 1.1 V down

8 VCM at reset release
======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - after the two CMFB repairs of section 5, VCM still moved 5.8, 4.0 and
       7.4 mV between reset release and conversion (tt, slow, fast), and the
       integrators' common mode 10.2 to 17.2 mV with it
     - the sampling top plates and the CMFB capacitors draw another average
       charge from VCM in reset than in conversion, and the 26 kohm divider
       turned it into a shift
     - third attempt: the divider's rppd are a tenth as long (2.6 kohm seen
       from VCM, 145 uA). A fifth as long left VCM 1.19 to 1.23 mV off at
       every corner; a tenth gave 0.40, 0.44 and 0.34 mV, with the
       integrators within 7.1, 7.2 and 9.1 mV (wakeup runs with ``signoff
       sim`` at each corner). The references now carry 145 uA, which lowers
       full scale by about 1.7 % through the bench's 100 ohm sources
       (corrected mean 0.3058 against 0.3007 at tt)

   * - the references carried 146 uA through the 2.6 kohm divider, so the
       user's reference impedance set full scale (design review X1)
     - a divider low enough to hold VCM through the change of load between
       reset and conversion loads the references
     - a 3 uA divider of four 240 um rppd across the references and a
       unity-gain five-transistor buffer on AVDD (45 uA tail at tt, nine
       5 uA units) driving the 10 pF, off in power-down; output resistance
       1.69, 1.79 and 1.50 kohm (vcm_buffer bench, tt, slow, fast)
   * - top-plate kick of 1.31 mV left on VCM at fast (vcm_buffer, first
       buffer)
     - the input pair's gate capacitance kicked the 130 kohm divider
       midpoint by about 9 mV, and VCM followed it while it recovered
     - 0.5 pF on the midpoint, for 0.05 mV at fast; 1 and 2 pF lengthened
       the start from power-down at slow to 1.34 and 2.54 us and were
       rejected
   * - the bias cell drew 96.1 uA at tt with a ten-unit tail, over the
       95 uA budget
     - the tail's share of the budget was taken too large
     - nine units, for 91.0 uA with the divider; the output resistance rose
       from 1.55 to 1.69 kohm at tt
   * - the vcm_buffer bench lost its probe vectors and its printed figures
     - ``.save`` also limits the .ac vectors, and a ``let`` vector belongs to
       the plot of the analysis that made it
     - the probe nodes are saved, and each figure is printed right after its
       own analysis

   * - the whole-circuit operating point at slow fell back to a transient
       one with the first buffer (wakeup, slow)
     - the divider string floated between two open switches in power-down,
       held only by the 1 Tohm node shunts, and gmin and source stepping
       both failed on it
     - the bottom switch is removed, so the string rests at VREFN with the
       top switch open and draws no current; the operating point then
       converges by dynamic gmin stepping
   * - int2_state_at_release 10.9 mV at tt and 11.8 mV at fast with the
       first buffer (wakeup), against 8.3 and 9.1 mV with the old divider
     - taken at first for the buffer's offset (pair at L = 0.5 um), which put
       VCM 12 to 18 mV above the reference midpoint where the old divider
       had it 10 mV below
     - the pair at L = 1 um (offset 3.7 to 9.4 mV) and the divider tap
       0.6 % below the middle, which put VCM 9 to 12 mV under the midpoint
       as before, left 12.4 mV at fast, so the VCM level was not the cause
   * - the same figure read 12.4 mV at fast while the converting common
       mode at that phase scattered by 3.6 mV rms from cycle to cycle
     - the common mode in conversion follows the differential output (about
       10 mV a volt, the CMFB's unequal sensing of design review X6), and
       the row took its reference from the one cycle before VALID, which in
       every run fell on a high draw
     - the reference is the mean at the same phase over the 64 cycles from
       one before VALID, and the spread is printed beside it
       (``y1_cm_spread_mv``, ``y2_cm_spread_mv``); the same runs then read
       4.5 to 7.8 mV for int2 and 2.5 to 4.8 mV for int1. The divider tap is
       back in the middle, for VCM within 2.5 mV of the reference midpoint

9 Model, logic and flow
=======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the OTA DC-curve deck settled with both outputs at 3.27 V and cmc at
       1.77 kV
     - a linear common-mode loop of gain 1000 let Newton land on a solution
       with the output cascodes out of saturation
     - the loop is a behavioural source clamped to 0 to 1.5 V with a gain of
       100, and the outputs start from 1.5 V by nodeset
   * - the ota1 noise deck found no operating point
     - with the summing nodes tied to VCM through 1 Gohm, ota1 is open loop
       at DC and its offset drives the outputs to the rails
     - noiseless 1 Gohm resistors across Cint1 close the loop at DC; their
       pole (80 Hz) lies below the 1 kHz start of the noise integral
   * - the comparator bench inside the model's block runs stopped on an
       unknown subcircuit
     - the bench also holds dacsel and lsdn, which the sndr bench's cell
       list did not name
     - the sndr bench lists int1, ota1, ota2, cmfb, tgate, comparator,
       dacsel and lsdn
   * - two first candidates for the planted model fault left the SNDR
       unchanged (69.1 dB at tt): ota2's PMOS cascode gates on vcn and on ib
     - vcn and ib leave the PMOS cascodes in saturation over the swing that
       the loop uses, so ota2's DC curve kept its range (58 to 68 dB gain)
     - the planted fault ties ota2's NMOS cascode gates to vbc, which takes
       the gain to 20 dB and the SNDR to 63 dB at tt

10 Benches on the bias cell and run cost
========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the ota2 bench at fast gave no figure once it ran on the bias cell
       (nine sweep points through the transient fallback, a false crossing
       at cmc 0.841 V and -8.05 dB)
     - the higher bias current at fast needs more than ngspice's 50 Newton
       iterations a DC sweep point
     - ``.options itl1=500 itl2=500`` and both cmc sweeps run down; every
       point then converges directly (75.7 deg)
   * - one of the 20 offsets samples fell back to a transient operating
       point at its first sweep point (0.5 V)
     - the same first point as in the ota1 bench
     - the sweeps run down with 500 iterations a point; the figures did not
       change
   * - a 1 kohm reference crossing of the wakeup command would have run at
       100 ohm
     - signoff's ``--at`` puts a parameter in the header, which the deck's own
       default then overrides; for plain decks signoff repeats it at the end
     - ``blocks.compose`` repeats the header's parameters before ``.end``, as
       signoff does for decks
   * - the wakeup run took 3462 s of analysis at tt (83,587 time points,
       baseline of this issue with other runs sharing the cores)
     - 840 points a clock cycle while converting, and nine tenths of them
       within 10 ns after a CLK edge, where phi2 falls (2.4 ns after the CLK
       rising edge), phi2d falls (3.9 ns), phi1 rises (7.1 ns), the
       comparator decides (7.7 ns) and BS follows (9.2 ns), at steps of 15
       to 20 ps; the rest of each phase ran at the 2 ns largest step
     - KLU in place of the default solver (3053 s, same 83,579 points) and a
       5 ns largest step (3305 s, 79,334 points), each alone against the
       same baseline on the same loaded machine, with the corrected mean
       unchanged at 0.305828; both are taken. The steps around the edges
       are set by the step control, whose route is closed (section 4)
   * - a wakeup run with the clock gate as a kit NOR2B cell and only the
       sequencer's slow outputs through d_cosim stopped at 8.89 us with
       "timestep too small" (tt), at a CLK rising edge
     - the same convergence trap that the kit-cell sequencer met; the run
       took as many steps a cycle as the co-simulated gate
     - the gate stays in the co-simulation
   * - the wake-up crossings at tt through 100 ohm and 1 kohm gave no figure
       (make crossings, machine shared with nine whole-circuit runs)
     - the model's settle deck beside the whole-circuit deck passed the
       20-minute time-out of the block runs; the whole-circuit decks
       themselves ran through
     - the model's block decks get 45 minutes; the two records were read
       with ``python3 -m ashdelta.wakeup_post`` in their run folders
       (corrected mean 0.300266 and 0.301374)
   * - the startup crossing at ss, 3.0 V, -40 C with bcs passives stopped
       with "timestep too small" on avdd at 30.0 us
     - PD is asserted again there with a 1 ns edge while the VCM buffer
       runs, and its power-down clamps switch against the running tail
     - open (``crossings_startup_slow_bcs`` in ``signoff/pending``)
   * - the powerdown bench gave no figure at any corner in a CI run on a
       machine shared with nine whole-circuit runs
     - its 10-minute bench budget ran out before ngspice finished; alone it
       takes about 4 minutes a corner
     - 30 minutes; ``signoff sim`` of the bench right after met the row at
       every corner
   * - ``.ci/run`` printed no CPU total and exited 2 after the tests
     - the awk script took ``system``, a builtin function's name, as a
       variable
     - the variable is ``kernel``; checked on that run's ``times`` file


11 Clock generator delays and step control
==========================================

The rows below close the open rows on clkgen's rppd delays (section 3) and on
the step control of the whole-circuit run (section 4). The finder is a 4 us
copy of the tt wakeup deck whose sequencer counts are 8 and 2, so that it
reaches the reset release (2.35 us) and six converting cycles. Its points a
converting cycle are the accepted time points from VALID to the end, divided
by the cycles. The finder holds the extracted int1 and the rest as
schematic. The clkgen bench is schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the finder with ``set xtrtol=7`` stopped with "timestep too small" at
       1.373 us, 5.7 ns after a CLK edge (tt, rppd delays)
     - phi1d's gap delay (25.8 kohm of rppd into 97 fF) ramped into a
       minimum inverter, the steps grew along it to 169, 339 and 677 ps, and
       the next step spanned the cascade behind the threshold (design
       review Y1)
     - every delay is a chain of inverters loaded by MOS gates, with edges of
       0.31 ns or less at slow; the finder then ran through at xtrtol 7 at
       tt, slow and fast
   * - a chain loaded by cmim (scratch chain deck, about 14 fF a stage)
       slowed 2.4 times from ff, 3.6 V, -40 C to ss, 3.0 V, 105 C, more than
       the phase row leaves room for once the gap holds 2 ns at the fast end
     - a cmim does not follow the oxide of the pair that drives it, and the
       bcs and wcs passives widen the spread
     - a gate load of a 1/1 um NMOS and a 2/1 um PMOS a stage, which slows
       1.9 times over the same range
   * - first chains of six fall and twelve gap stages, each loaded: phi1d
       fell 0.95 ns after phi1 at ff, 3.6 V, -40 C, and the first gap stage
       and the stages into the NOR gates switched in 0.34 to 0.40 ns at slow
       (clkgen bench)
     - the first gap stage takes phi1d, whose own edge is 0.8 ns at slow,
       and the last stages carried the NOR input besides their own load
     - eight fall stages; the first gap stage at twice the drive and the
       last stage of each chain without a load of its own
   * - with the first gap stage also unloaded the gap read 2.09 ns at ff,
       3.6 V, -40 C (clkgen bench)
     - the unloaded stage gave about half a stage's delay
     - the first gap stage keeps a stage's load at its double drive: gap
       2.17 ns there, fall delay 1.12 ns, and phase 91.10 ns at ss, 3.0 V,
       105 C
   * - the clkgen bench took 31,877 accepted time points at tt, 8 to 11
       minutes a corner
     - its 0.1 ns print step also set the largest step, over 13 clock cycles
     - a 1 ns largest step, the enables one cycle earlier and the run ending
       after 7.5 cycles: 6,200 to 7,140 points at each condition. With the
       rppd delays the short bench read every figure within 3 ps of the long
       one at tt, in 5,880 points
   * - the short bench gave no selp figure and a cut phi1 (54 ns) while its
       steady-state cycle was the sixth (clkgen bench, tt)
     - the decision source turns every second cycle, so selp moves only in
       every other cycle, and the enable fell during the phi1 measured
     - the fifth cycle, of the same parity as the ninth of the long bench
   * - the finder at trtol 1 took 930 points a converting cycle with the
       chains, against 798 with the rppd delays (tt)
     - each stage adds two edges a cycle, and at trtol 1 each edge is
       resolved in steps of 10 to 30 ps
     - ``set xtrtol=7`` in the wakeup deck: 410 points a cycle at tt, 405
       at slow and 412 at fast, against 925 and 917 at trtol 1 (tt, fast)
   * - the finder with ``.options method=trap`` on top of xtrtol 7 stopped
       with "timestep too small" at 0.712 us (tt)
     - after PD release int1's OTA starts up; with the trapezoidal method
       the step grew to the 5 ns largest step while the folding nodes slewed
       from 3.2 V, and the next step did not converge
     - gear stays, as the configuration sets it
   * - a restart step of 3 to 6 ps after every CLK edge (finder, tt)
     - the sequencer's output ramps ended about 30 ps after the bench's 1 ns
       CLK edge, and ngspice restarts after a breakpoint at a tenth of the
       gap to the next one
     - a d_cosim delay of 500 ps, so that the ramps start 0.2 ns after the
       CLK edge ends: 930 to 925 points a converting cycle at trtol 1 and 415
       to 410 at xtrtol 7. The cascade behind each edge takes most of the
       steps saved in the first 2 ns

12 Power-down levels
====================

The operating-point figures come from a deck that builds the macro as the
wakeup deck does and runs ``op`` with PD high (extracted int1, the rest
schematic), at the three CI corners, the six crossings and ff, 3.6 V,
-40 C, and on two grids of 36 and 24 conditions (the six process and
passives pairings at 3.0 and 3.6 V and -40, 27 and 105 C, then at 3.15 and
3.45 V and -20 and 60 C). The reset-cycle counts come from the wakeup runs
and from a copy of the wakeup deck that stops at 4.3 us, after the 16 reset
cycles. They count the cycles from the first phase after enable until the
common mode at the end of each phi1 stays within 1 mV of its value at
release.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the operating point with PD high fell back to the transient one at
       ss, 3.0 V, 105 C and needed source stepping at fast and at ff, 3.6 V,
       105 C with wcs passives; on the two grids 24 of 60 conditions fell
       back and 3 more needed source stepping
     - the integrator outputs and summing nodes, the sampling and CMFB
       plates and VCM were held only by leakage and the 1 Tohm node shunts,
       and the co-simulated sequencer starts its outputs at 0, so the
       integrator reset was open at the operating point as well
     - the shifted PD also asserts the integrator reset; in power-down
       int1's outputs rest at avss, int2's outputs, int2's sampling bottom
       plates and VCM at VREFN, ota2's tail, folding and source nodes at
       avss, and phi1 of both integrators is held high. Every one of the ten
       conditions then converges by gmin stepping alone, and 3 of the 60
       grid conditions fall back (all ss, at 27 C or below). The wakeup
       crossing at ss, 3.0 V, 105 C, voided before, runs through with every
       row met
   * - each change of the power-down circuit moved the condition that fell
       back: ss, 3.6 V, -40 C with only the outputs and VCM defined; ss,
       3.0 V, -40 C with bcs passives once phi1 was held; the slow corner
       itself with VCM switched to VREFN through a 0.45 um switch, which
       voided a wakeup run at slow
     - at ss, where leakage is negligible beside the node shunts, the path
       of gmin stepping depends on small changes of the netlist; clkgen
       alone and one lsup alone already need gmin stepping at every corner,
       so no whole-macro operating point converges without it
     - ota2's stack nodes defined and the VCM switch lengthened to 4 um;
       every variant was checked at the ten conditions before a wake-up run
   * - int1's common mode ended the first phi1 1.29 V above its value at
       release at fast with its outputs resting at VREFN, and needed 8
       cycles (short wake-up deck, fast)
     - int1's cmc carries about 350 fF of sink gates, which take charge
       from Cc while cmc rises from its power-down clamp at avss, so int1
       comes out of power-down railed high
     - int1's outputs rest at avss, which left 38 to 225 mV after the first
       cycle
   * - int2's error after the first cycle changed sign with the corner
       (-360 mV at tt and slow, +913 mV at fast, 6 and 7 cycles)
     - the CMFB capacitors' plates floated between open switches, and
       leakage set them (top plates at 0.09 V at tt and 1.95 V at fast), so
       the first phi2 shared a charge that depended on the corner
     - phi1 held high in power-down, so Cs and Cr rest at their refresh
       charge (vcm at VREFN against vbc at avss) and the sampling top plates
       at vcm. In the wakeup runs at tt, slow and fast int2 then ends the
       first cycle 22 to 155 mV and int1 281 to 321 mV above its value at
       release, and neither needs more than 6 cycles; the short deck gave
       the same at ff, 3.6 V, -40 C and ss, 3.0 V, 105 C
   * - a 1 pF boost capacitor a side in int2, refreshed and shared only
       while rst is high, made int2 worse: 1.37 V low after the first cycle
       at tt, slewing for four cycles at fast, 6 to 8 cycles, and its reset
       common mode 24 to 36 mV higher (short wake-up deck, tt, slow, fast)
     - ota2 slews into the extra load, and the boost path's switches move
       the reset equilibrium, from which the common mode would drift after
       release
     - rejected
   * - with VCM held through the idle divider string the startup bench read
       63 nA in power-down at tt, against 0.7 nA before
     - VCM's 10 pF was still charging through the string's 250 kohm 5 us
       after the supply ramp
     - the switch goes to the VREFN pin, 1 um by 4 um, so that the charge
       VCM returns when PD is asserted flows at 65 uA at most (fast); the
       startup bench then reads 0.88 nA at tt
   * - no reset count brings either integrator within 1 mV of its converting
       common mode (wakeup, tt, slow and fast): the reset state sits 1.6 to
       2.6 mV (int1) and 3.8 to 5.2 mV (int2) above it, and sat 3.5 and
       6.5 mV above it at tt before these changes
     - in conversion the common mode follows the differential output
       (design review X6), so the converting mean depends on the input
     - open; the reset cycles are counted to 1 mV of the value at release,
       which both integrators hold after 6 cycles at every corner
   * - the power-down current at fast rose by 11 nA, from 0.563 to
       0.574 uA (powerdown, fast), more than the few nA aimed at
     - leakage that used to charge the floating nodes toward AVDD now flows
       through the new switches: 1.6 nA from each int1 output, 1.6 nA from
       each of ota2's source nodes, 0.9 nA from ota2's tail and 1.2 nA from
       VCM into VREFN
     - open; ota2's source-node switches are kept, because without them the
       slow corner needed source stepping and 4 of the 60 grid conditions
       fell back

13 Whole circuit after the clock and power-down repairs
=======================================================

The rows below were met once the rebuilt clkgen (section 11), the power-down
levels (section 12) and the sequencer counts of 9 and 1 were put together.
The operating-point checks use a deck that builds the macro as the wakeup
deck does and runs ``op`` with PD high, at the three CI corners and the seven
crossings, and on the grid of section 12. The wake-up runs are ``signoff
sim`` runs of the wakeup bench (extracted int1, the rest schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - the wakeup run at slow was voided: its operating point with PD high
       failed dynamic and true gmin stepping and source stepping, and the
       transient fallback stopped with "timestep too small"
     - stack nodes between off devices (the shifters' reference branches,
       the comparator's preamplifier and StrongARM tail, the VCM buffer's
       tail) are held by femtoamperes of leakage when cold, so the 1 Tohm
       node shunts set them and the matrix is ill-conditioned. Which
       condition failed moved with every change of the netlist: with 100
       Gohm shunts slow passed and ss, 3.0 V, -40 C with bcs passives fell
       back, and with the old clkgen in the same circuit ss, 3.6 V, -40 C
       with bcs passives fell back. Option changes alone (``itl1``,
       ``gminsteps``, ``srcsteps``, ``gmin``) did not help
     - 10 Gohm node shunts in the wakeup deck, as the block benches have:
       every CI corner and every crossing then converges by gmin stepping.
       On the grid of section 12, 56 of 60 conditions converge by gmin
       stepping, one needs source stepping and three fall back (ss at
       -40 C or -20 C). The shunts draw at most 0.36 nA a node, which
       droops a held node by about 1 mV over the 64 converting cycles; the
       powerdown deck keeps 1 Tohm, because its figure counts them
   * - with the 10 Gohm shunts the wakeup run at slow stopped with
       "timestep too small" at 7.644 us, 26.7 ns after a falling CLK edge,
       at xtrtol 7 (a copy of the slow deck from 7.55 us with every node
       saved)
     - with int2 0.58 V apart, the cut-off side of the comparator's
       preamplifier (pm) carries no current, and the StrongARM's precharge
       at the end of phi1 kicked it to 3.71 V, 0.7 V above AVDD, where it
       floated on its load's drain junction. As int2 integrated, pm fell
       from the junction's knee with 3 ns steps and Newton failed there
     - a 2 uA bleed in each preamplifier load from the comparator's own
       bias (off in power-down). pm and pn then stay below 3.06 V, and the
       same copy ran through to 9 us in 17,824 points
   * - after the bleed, the operating point with PD high at ss, 3.6 V,
       -40 C failed gmin and source stepping and fell back to the transient
       one (operating-point deck, KLU)
     - KLU's pivoting on the ill-conditioned matrix: the same deck with
       ngspice's own sparse solver converged by gmin stepping, as did KLU
       with 5 Gohm shunts; on the grid of section 12 the sparse solver left
       1 of 60 conditions to the fallback (ff, 3.15 V, 60 C) and KLU with
       5 Gohm 4
     - the wakeup deck solves with the sparse solver: all ten conditions
       converged by gmin stepping, and the tt run took the same 32,513 time
       points and 167,010 iterations as with KLU, with every figure within
       0.0001 mV, in about a tenth more time. After the start-up's switch
       (below) ss, 3.6 V, -40 C fell back again with the sparse solver, and
       with 5 Gohm shunts all ten conditions converge by gmin stepping
       (with ``pivrel=1e-2`` instead, three needed source stepping); the
       deck keeps 5 Gohm, at most 0.72 nA a node
   * - at ``xtrtol=7`` int1's state at release read 0.92 mV at fast against
       0.37 mV at trtol 1, 0.55 mV apart against the 0.5 mV allowed (the
       wakeup runs at tt and fast at both tolerances); the corrected means
       agreed within 0.00001
     - both runs take the same decisions; the larger steps leave a charge
       error of 0.3 to 0.6 mV on the integrators' common mode in the reset
       cycles, which the switched CMFB keeps, within the 1.5 mV that reltol
       allows at 1.5 V. The converting mean moves with it, so the figure is
       the difference of two shifted values
     - three attempts, each at tt and fast against the trtol-1 runs: xtrtol
       7 (worst 0.55 mV, int1 at fast, 32,513 to 32,529 points), 6 (worst
       0.63 mV, int2 at fast, 34,670 to 35,009 points) and 5 (worst 0.31 mV,
       int2 at tt, 37,496 to 37,629 points). The deck keeps 5. The table
       below gives the figures
   * - the ota1 bench gave no gain or margin at ff, 3.0 V, 105 C with bcs
       passives (crossing), after meeting it in the round before
     - the cmc sweep's first point at 1.1 V converged only through the
       transient fallback, and the sweep followed a railed branch to a cmc
       level of 0.908 V, where the gain read -0.1 dB
     - the sweep starts at 1.0 V: every corner and that crossing then
       converge directly, the level found there is 0.819 V and the gain
       63.89 dB, as before; the levels lie between 0.81 and 0.92 V
   * - the startup bench at ss, 3.0 V, -40 C with bcs passives stopped with
       "timestep too small" on avdd 0.9 ns after PD was asserted again at
       30 us (crossing; a copy of the deck with every node saved)
     - the start-up's weak pull-up, a 0.5/100 um PMOS, took pd on its gate:
       the 1 ns PD edge drove the device's well node 1.2 V above AVDD
       through the 50 um2 gate's capacitance, and kick followed to 3.7 V
       onto the drain junction within 0.1 ns
     - the long device keeps its gate at avss and a 0.5/0.45 um switch in
       series takes pd; the copy runs through, the start reads 0.39 us
       there and 0.42, 0.39 and 0.47 us at tt, slow and fast, and the
       power-down current is unchanged (0.0117, 0.0055 and 0.585 uA)
   * - ``make short-pd`` ran through but wrote no page: the page's writer
       still read the PD edges from constants that the bench had replaced by
       counts from the sequencer
     - the tests built the deck but never the page
     - the bench and the page take the edges from one function of the
       counts (17 and 22 cycles after the first release), with a test of
       the page
   * - signoff refused int1's state at release at slow, 0.085 mV, as a
       figure that seemed not to be in millivolts
     - the figure lies under a hundredth of its 10 mV limit
     - the wakeup bench lists the three state figures as printed in
       millivolts (``as_printed``)

The figures of the trtol comparison, each from ``signoff sim`` of the wakeup
bench on the circuit with the comparator's bleed and before the start-up's
switch (extracted int1, the rest schematic). The runs at trtol 1 and xtrtol 7
solved with KLU and those at 6 and 5 with the sparse solver, which at tt
gave the same counts and figures as KLU. The state figures are in mV.

.. list-table::
   :header-rows: 1
   :widths: 14 8 13 13 13 13 13 13

   * - run
     - corner
     - time points
     - points a cycle
     - corrected mean
     - int1 state
     - int2 state
     - VCM state
   * - trtol 1
     - tt
     - 72,676
     - 951.9
     - 0.30023
     - 0.520
     - 3.030
     - 0.185
   * - xtrtol 7
     - tt
     - 32,513
     - 423.9
     - 0.30024
     - 0.723
     - 3.078
     - 0.191
   * - xtrtol 6
     - tt
     - 34,670
     - 452.5
     - 0.30024
     - 0.926
     - 3.223
     - 0.186
   * - xtrtol 5
     - tt
     - 37,496
     - 489.5
     - 0.30024
     - 0.545
     - 2.716
     - 0.187
   * - trtol 1
     - fast
     - 71,669
     - 939.4
     - 0.30031
     - 0.374
     - 3.186
     - 0.101
   * - xtrtol 7
     - fast
     - 32,529
     - 424.3
     - 0.30032
     - 0.925
     - 3.395
     - 0.102
   * - xtrtol 6
     - fast
     - 35,009
     - 457.1
     - 0.30032
     - 0.341
     - 2.545
     - 0.102
   * - xtrtol 5
     - fast
     - 37,629
     - 491.6
     - 0.30032
     - 0.135
     - 2.891
     - 0.102
   * - trtol 1, final deck
     - tt
     - 72,644
     - 951.6
     - 0.30023
     - 0.216
     - 2.356
     - 0.184
   * - xtrtol 5, final deck
     - tt
     - 37,483
     - 489.3
     - 0.30024
     - 0.260
     - 2.086
     - 0.186
   * - trtol 1, final deck
     - fast
     - 71,652
     - 939.2
     - 0.30031
     - 0.440
     - 2.463
     - 0.098
   * - xtrtol 5, final deck
     - fast
     - 37,559
     - 490.5
     - 0.30032
     - 0.651
     - 2.352
     - 0.099

Before any of these repairs (commit 4583c34, rppd delays, N_RST and N_RUN of
16, trtol 1) the wakeup run took 79,390, 82,017 and 76,340 accepted time
points at tt, slow and fast, 799, 834 and 776 a converting cycle. The final
deck (5 Gohm shunts, sparse solver, xtrtol 5, the start-up's switch; commit
11e6173, ``signoff sim`` at each corner) takes 37,483, 37,536 and 37,559, 489
to 491 a converting cycle, and its runs at tt and fast lie within 0.27 mV of
the same deck at trtol 1 in every state figure and within 0.00001 in the
corrected mean (rows "final deck" above). At the seven crossings of ``make
crossings`` the same deck takes 35,486 to 39,837 points, the most at ff,
3.6 V, -40 C, within 0.4 % of the ``time_points`` limit, which CI holds at
the three corners.

14 Run folder with capitals
===========================

A clean-clone ``.ci/run`` of commit 40d40e6 in a folder made by ``mktemp -d``
(``/tmp/tmp.6pH7tZlXzK``) failed every wakeup row: VALID never rose. The
run's log showed ngspice looking for the sequencer image under
``/tmp/tmp.6ph7tzlxzk/...`` and d_cosim starting with no inputs or outputs,
because ngspice lowers the case of the strings in a ``.model`` line, and the
wakeup bench wrote the image's absolute path into ``sim_args``. Earlier runs
lived in folders without capitals and never met it. The bench now names the
image without a path, which ngspice finds because it starts in the run
folder, and ``tests/test_wakeup_bench.py`` composes the deck in a folder with
capitals. The deck of that failed run, edited this way, loaded the sequencer
in ngspice with no warning.
The clean-clone ``.ci/run`` of commit 3b49cd3, in ``/tmp/tmp.EJ9IpxlEFA``,
then passed on both configurations, with the wakeup run at 37,483, 37,536 and
37,559 accepted time points as before.
