.. ----------------------------------------------------------------------------
.. design_review.rst  findings on the plan and their coverage
.. ----------------------------------------------------------------------------

=======================
ashdelta design review
=======================

1 Result
========

The plan was reviewed before any circuit existed, by reading and hand
calculation, against the requirements alone. Each finding below was worked
through a concrete case. A second reading of the plan added case S1. The table
gives each failing case, its severity, the fix taken into the plan and the
test or run that covers it. Every item still open also stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ota2 compensated for phi2 alone (beta 0.48 into 0.46 pF) keeps 25 to
       28 deg in phi1 (beta 0.91 into 0.25 pF) and in reset (beta 1)
     - serious
     - both OTA benches probe the loop gain in the phi1, phi2 and reset
       networks and report the worst
     - ``ota1.pm_deg``, ``ota2.pm_deg`` at every corner; ``cmfb1`` and
       ``cmfb2``
   * - R2
     - ota2 limited to 0.8 of full scale at slow drops the ideal loop to
       68.3 dB
     - serious
     - ota2 holds 40 dB over +-0.9 V each side at slow; the model takes its
       range from the DC curve
     - project row ``ota2_range`` (``ota2_range.range_v``, 0.9 V each side
       with the CMFB acting) at every corner; the sndr bench reads ota2's
       range from its DC curve at every corner
   * - R3
     - a strobe at the end of phi2 resolves while phi2d is still high, so
       dacsel swaps the reference switches and shorts VREFP to VREFN
     - minor
     - the comparator strobes on phi1 rising, after phi2d has fallen
     - project row ``decision_before_feedback`` (``wakeup.q_after_phi2d_ns``)
       at every corner
   * - R4, L2
     - lsup at ss, -40 C, DVDD 1.08 V against AVDD 3.6 V has 0.25 V of
       pull-down overdrive against a fully-on PMOS
     - serious
     - the lsup bench runs AVDD 3.0 and 3.6 V against DVDD 1.08 and 1.32 V at
       every corner
     - project rows ``lsup_flips``, ``lsup_delay``, ``lsup_duty``
   * - L1
     - a supply ramp with PD low: random flops raise VALID, and a PD shifter
       that powers up low starts the analog core
     - serious
     - datasheet rule that PD is held high while a supply ramps; lspd powers
       up asserted while DVDD is absent
     - ``lsup.lspd_up`` and ``lsup.lspd_ua`` printed at every corner; the
       ramp bench; ``logic.x_after_reset`` (RTL and gate netlist from random
       0, 1 and X flop states)
   * - L3
     - a rising enable reaches clkgen while the shifted CLK is high and gives
       a runt phase
     - minor
     - clkgen retimes each enable on the shifted clock
     - project row ``phase_width`` (``wakeup.min_phase_ns``); ``clkgen``
       bench ``first_phase_ns``
   * - L4
     - the locked bias row allows 5 us while the reset is released at 3.1 us
     - minor
     - N_RST exceeds the slow bias start and CMFB convergence by half again;
       a project row holds the bias start to 2 us
     - project row ``bias_startup_project`` (``startup.start_us``)
   * - L5
     - the sequencer's leakage is estimated, not simulated
     - minor
     - the powerdown deck runs the synthesised sequencer in the kit's cells
     - ``powerdown.ipd_ua`` and ``powerdown.dvdd_ua`` at every corner
   * - B1
     - the SNDR floor was one record; one record scatters by +-0.9 dB
     - serious
     - floor 69.7 dB from 8 averaged fixed-seed records; each circuit term has
       a share of the margin
     - ``sndr.sndr_db`` at every corner (32 records); the model test of the
       ideal loop with kT/C reads 70.38 dB from 8 records at seed 1, outside
       69.7 +- 0.3 dB, and stays in as a listed miss (xfail)
   * - B2
     - decap fill and a clock buffer ahead of the PD gate break the 0.2 uA
       DVDD line, and d_cosim draws no current
     - serious
     - fill cells only, no buffer between CLK and its PD gate (``clk_run`` is
       one AND gate), and the powerdown deck runs the sequencer's cells
     - ``powerdown.dvdd_ua`` at every corner; ``flow.clk_fanout`` and
       ``flow.decap_cells`` on the routed sequencer
   * - B3
     - 300 PSP instances over 25 us may take 5 to 26 minutes a corner
     - minor
     - the wakeup run stops 65 cycles after VALID, saves only what it
       measures and runs on one thread
     - ``wakeup.cpu_s`` printed at every corner
   * - S1
     - the SNDR row judged at 5 kHz alone passes while 13 kHz, whose floor is
       0.5 dB lower, misses 68 dB once losses exceed the plan by 0.4 dB
     - serious
     - ``sndr_db`` is the lowest averaged result of 1, 5 and 13 kHz, and the
       loss budget starts from the 69.2 dB floor
     - ``sndr.sndr_db`` is the lowest of ``sndr_1khz_db``, ``sndr_5khz_db``
       and ``sndr_13khz_db``, all printed

2 Review of the first circuit
=============================

The whole first-cut circuit was reviewed as it converted at tt, slow and fast
on the schematic, by reading its netlists and the waveforms of one CI run, and
the revised plan was read once more against the locks and the next work. The
table below gives each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - int1's output common mode sits at 3.29 V in power-down at fast (0.06 V
       at slow), and is still 70 mV from its converting value at reset
       release (103 mV at ff, 3.0 V, 105 C)
     - serious
     - each CMFB carries a 200 fF capacitor per side that shares with Cc on
       every phi2 but is refreshed only while rst is high, so the CMFB charge
       is restored within the reset window and no switch that rst drives
       touches cmc or the outputs
     - project rows ``int1_state_at_release``, ``int2_state_at_release``
       (``wakeup.y1_cm_error_mv``, ``wakeup.y2_cm_error_mv``, 10 mV) and
       ``vcm_at_release`` (``wakeup.vcm_error_mv``, 1 mV) at every corner,
       met after a third attempt that lowered the VCM divider's resistance
       tenfold
   * - V2
     - settling and CMFB recovery were read against the end of the measured
       phase, so an incomplete transfer or a half-restored common mode still
       reads as settled
     - serious
     - settle reads 0.1 % against the same network with phi2 held ten times
       longer; cmfb1 and cmfb2 read 1 mV against the same run without the
       kick, each window running past its phase
     - ``settle.ref_v`` and ``settle.left_pct``; ``cmfb1.left_mv`` and
       ``cmfb2.left_mv`` with their references, at every corner
   * - V3
     - the block benches' operating points converged only through ngspice's
       transient fallback
     - minor
     - 10 Gohm node shunts in the switched-capacitor benches, 1 Tohm where
       1 Gohm bias feeds set a level, and the OTA benches' cmc sweeps run
       downward
     - the CI run's notes: gone for cmfb1, cmfb2 and settle; one sweep point
       of ota1 at fast and of ota2 at tt still falls back (open,
       ``op_fallback`` in ``signoff/pending``)
   * - V4
     - a wakeup run takes 1,508 to 2,302 s of CPU a corner against 480 s
       planned
     - minor
     - budget of 40 minutes a corner and 60 minutes for the whole CI
     - ``wakeup.cpu_s`` at every corner and the CI time in the README
   * - V5
     - the RTL replayed PD 1 ps after the start in simulation only
     - minor
     - no simulation-only code in the RTL; inside the co-simulation a 0.2 ns
       low pulse on the digital copy of PD lets Icarus see PD rise while the
       PD pin stays high from the operating point
     - the wakeup run (VALID at the counted cycle) and the logic bench's
       reset test (``logic.x_after_reset``)
   * - V6
     - a wakeup run at fs, 3.6 V, -40 C was voided by a time reversal in the
       Icarus shim when ngspice stepped back after Icarus had advanced
     - serious
     - the RTL's precision is 100 ps, so a step-back shorter than one tick is
       tolerated, and d_cosim's output delay is 100 ps
     - the wakeup run at the six crossings of ``doc/crossings.rst`` (fs,
       3.6 V, -40 C among them) and at tt, slow and fast in CI, all run
       through; the six crossing runs were made with ``signoff sim
       crossings/ashdelta_crossings.toml wakeup --corner NAME``, which is the
       target's command without ``--samples 0``, and their logs placed where
       the target reads them
   * - W1
     - clamping biased OTA outputs to VCM sends their common-mode imbalance
       into the 26 kohm divider
     - serious
     - no clamp; the V1 fix defines the state by charge
     - ``wakeup.vcm_error_mv``
   * - W2
     - a PD edge at the start of the wakeup deck would make its operating
       point the active macro
     - serious
     - PD stays high at the operating point; the start pulse reaches only
       Icarus
     - ``wakeup.y1_cm_pd_v`` and ``wakeup.y2_cm_pd_v`` printed just before
       release, ``wakeup.pd_shifted_min_v`` before release
   * - W3
     - a kind-analog row fails on any listed cell without a layout
     - serious
     - ota1, cmfb and tgate are drawn as their own cells and listed with
       layouts; int2's ota2 in the settle load is defined by the deck
     - ``signoff/int1.toml``
   * - W4
     - the planted ota1 fault goes blind once ota1 is extracted
     - serious
     - the circuit fault is moved to the bias start-up (schematic), caught
       by the ``bias_current`` row of the startup bench
     - ``[[fault]]`` in ``signoff/ashdelta.toml``
   * - W5
     - the SNDR budget does not close at 13 kHz with 8-record averages
     - serious
     - the budget starts from 69.2 dB and the sndr bench averages 32 records
     - ``sndr.sndr_db`` from 32 records a tone, with each term's share
       printed; the first run at slow read 69.10 dB, and every share lay
       within the 0.2 dB scatter of a difference of two averages

3 Review of the signed macro
============================

The macro signed in both configurations was reviewed by reading its netlists,
benches, layout scripts and extraction, with short runs of single blocks and
of the model, and the plan for drawing the rest of the macro was read against
the locks. The table below gives the findings taken up so far with their fix
and the run that covers each. The figures come from the runs named in the
last column, on the schematic of every block but the drawn first integrator.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - the 2.6 kohm VCM divider drew 146 uA from the references, so the
       user's reference impedance set full scale (corrected mean 0.3058 at
       tt through 100 ohm)
     - serious
     - a 3 uA rppd divider across the references and a unity-gain buffer on
       AVDD drive the 10 pF, both off in power-down
     - ``wakeup.iref_ua`` (at most 15 uA, every corner; 6.51 to 6.55 uA),
       ``wakeup.cmean`` within 0.002 of 0.3 at tt (0.3003),
       ``vcm_buffer.iref_ua`` (at most 4 uA) and the wake-up at tt with both
       references through 1 kohm: corrected mean 0.301374 against 0.300266
       through 100 ohm, 0.0011 apart against 0.002, read with
       ``ashdelta.wakeup_post`` from the records of ``make crossings``,
       whose model decks timed out (design notes section 10)
   * - X2
     - the model-agreement row measured the references' load rather than
       the model
     - serious
     - X1; the model's own terms are then what the row compares
     - ``wakeup.model_error`` within 0.003 at every corner
   * - X3
     - the model's corrected-mean window started one cycle before the
       transistor run's
     - minor
     - the model reads N_RST and N_RUN from the sequencer's RTL and opens
       its window after N_RUN + 1 phi2 phases
     - ``tests/test_model.py`` (a loop whose answer moves by 0.5/64 with the
       window one cycle off, counts changed in a copy of the RTL, garbled
       and missing counts)
   * - X4
     - the block benches and model decks ran on a stand-in rppd bias
       (-15 % at fast against the bias cell)
     - serious
     - every block bench and model deck instantiates the bias cell and
       takes its currents from it; in ``signoff/int1.toml`` the deck's own
       include brings the cell in
     - every block row at tt, slow and fast in CI
   * - X9
     - power-down was released only from its long-term state
     - moderate
     - a run with PD asserted for 0.98 us during conversion and released
       again
     - ``make short-pd`` into ``doc/short_powerdown.rst`` (tt, circuit of
       commit 11e6173): VALID falls 0.85 ns after PD, rises again 2.24 us after
       the second release, the state there reads 0.25, 2.09 and 0.19 mV,
       and the corrected mean 0.30024 against 0.30024 after the first
   * - X10, Z2
     - the whole-circuit run's cost limits drawing more, and the
       configurations ran one after another
     - serious
     - the configurations run at once under time budgets; the wakeup deck
       runs on KLU with a 5 ns largest step, the ramp deck on KLU, and the
       model takes its comparator figures from a 4.7 us deck instead of the
       comparator bench
     - project row ``time_points`` (Y3); ``ci_time`` and ``ci_cpu`` printed
       by ``.ci/run``: 33 minutes and 187 minutes of CPU in the clean-clone
       run of commit f92cf4b, the first 18 minutes shared with three wake-up
       crossings, and 29 minutes and 175 minutes of CPU in the clean-clone
       run of commit 7c97a81 on an idle machine
   * - X5, X6
     - int1's Metal3 channel is not symmetric (C(sumn, outp) 24.77 fF
       against C(sump, outn) 12.21 fF) and cmfb's cmc runs beside outn only
       (19.33 against 1.50 fF)
     - serious
     - open: the channel mirrored about cmc with shields beside each
       summing node, in int1 and cmfb
     - none yet; ``int1_matching`` in ``signoff/pending``
   * - X7, X8
     - ota1's pair and mirrors are not common centroid, and the finger
       merger moves junction area between nets
     - moderate, minor
     - open: one OTA script with mirror-symmetric rows and end dummies, and
       each finger oriented before its junctions are summed
     - none yet; ``int1_matching`` in ``signoff/pending``
   * - Z6
     - the VCM buffer had no output-resistance budget, and VCM must settle
       from its power-down level within the reset count
     - moderate
     - the buffer's output resistance and its start from the power-down
       operating point are project rows
     - ``vcm_buffer.rout_kohm`` (at most 2.5 kohm), ``vcm_buffer.margin_deg``
       (at least 45 deg with and without the switched top plates) and
       ``vcm_buffer.settle_us`` (at most 2.08 us, so N_RST exceeds it by
       half again), every corner

The plan for drawing the rest of the macro gave four more findings, open
until the cells concerned are drawn. Each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - a planted fault that edits only a schematic goes blind once its cell
       is simulated from its extraction
     - serious
     - each circuit fault plants its slip in the layout script too, with
       ``build = "make layout extracted"``, before its cell is drawn
     - not needed yet: ota2 and bias stay schematic, so
       ``ota2_cascode_bias`` (sndr) and ``bias_kick_gate`` (bias_current)
       were caught in the faults of the clean-clone CI run of commit
       7c97a81; ``int2_layout`` and ``bias_layout`` in ``signoff/pending``
   * - Z3, Z4
     - the whole-macro LVS fails with only the top listed and with C
       elements in the top schematics, and AVSS and DVSS are one substrate
     - serious
     - every leaf and wake_seq listed beside the top, the wire estimates
       in a file that only the whole-circuit decks include, one ground
     - none yet; ``macro_layout`` in ``signoff/pending``
   * - Z5
     - an analog configuration that leaves out a cell its benches use
       stops with an unknown subcircuit
     - serious
     - each configuration lists every drawn cell that its benches use, and
       a deck includes the schematic of every cell that stays schematic
     - ``signoff/int1.toml``: its settle deck includes int2, ota2 and the
       bias cell, and its spec ran in the clean-clone CI run of commit
       7c97a81; the int2 configuration is ``int2_layout`` in
       ``signoff/pending``

4 Review of the reference and bias repairs
==========================================

Once the reference load was removed, the changed cells, benches and documents
were read again, with one run of ``.ci/run`` on a clean clone and short runs
of a copy of the tt wakeup deck. The findings concern the run's cost, the
clock generator's delays, the wake-up counts and the operating point with PD
high. The table gives each with its fix and the run that covers it; the
design notes (sections 11 to 13) give the attempts and figures on the way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - clkgen's four delays were rppd into cmim ramping into minimum
       inverters; with trtol above 1 the step grew along a ramp, spanned the
       cascade behind it and failed ("timestep too small" 5.7 ns after a CLK
       edge at xtrtol 7), so the whole-circuit run took about 800 points a
       converting cycle at trtol 1
     - serious
     - each delay is a chain of inverters loaded by MOS gates (seven fall
       stages, ten gap stages with a doubled first stage), every edge at
       most 0.31 ns at slow; the rppd resistors are gone, and the wakeup
       deck runs at ``xtrtol=7``
     - project rows ``clkgen_gap`` (at least 2 ns) and ``clkgen_phase`` (at
       least 90 ns) at every corner and at -40 C and 105 C;
       ``phase_width`` and ``decision_before_feedback`` in the wake-up run;
       the wakeup run through at every corner and crossing
   * - Y2
     - VALID rose 6.53 us after PD fell (N_RST and N_RUN of 16), three times
       what the circuit needs
     - moderate
     - N_RST = 9 and N_RUN = 1, sized after the power-down levels (Y11):
       VALID 12.5 cycles after PD, 2.24 us at every corner
     - project row ``valid_time_project`` (at most 3.0 us) at every corner;
       the locked valid-time row; the logic bench, the reset test and the
       flow on the new counts
   * - Y3
     - the run's cost was stated in seconds, which moved by 2.5 times with
       the machine's load
     - moderate
     - the wakeup deck runs ``rusage all`` and the wakeup bench prints
       ``time_points``, ``rejected_points``, ``iterations`` and
       ``points_per_cycle``; ``cpu_s`` stays as information
     - project row ``time_points`` (at most 40,000) at every corner
   * - Y4
     - the bench's CLK edge ended about 30 ps before the sequencer's output
       ramps, and ngspice restarted after each at a few picoseconds
     - minor
     - the co-simulated sequencer's output delay is 500 ps, so the ramps
       start 0.2 ns after the CLK edge has ended
     - the finder's counts before and after (design notes section 11);
       ``points_per_cycle`` of every wakeup run
   * - Y5
     - the operating point with PD high fell back to the transient one at
       ss, 3.0 V, 105 C, which voided that wake-up crossing
     - moderate
     - defined power-down levels for the integrators, VCM and ota2's stack
       nodes (design notes section 12), 10 Gohm node shunts in the wakeup
       deck and its operating point solved with ngspice's own sparse
       solver (section 13)
     - every wakeup run: ``ashdelta.blocks`` voids a run whose log shows
       the transient fallback, so a figure exists only where the operating
       point converged by Newton or gmin stepping; the crossings of ``make
       crossings``
   * - Y6
     - ``scan2.txt`` was committed, the README's table mixed two runs, and
       the crossings were incomplete, with the startup at ss, 3.0 V, -40 C
       with bcs passives stopping where PD is asserted again
     - minor
     - the file removed; the README and datasheet tables from one green
       clean-clone CI run, named there; ``make crossings`` on the settled
       circuit
     - ``doc/results.rst`` and ``doc/crossings.rst``, each naming its run;
       open items in ``signoff/pending``
   * - Y7
     - int2's common mode started 3.39 V from its converting value at fast,
       so its CMFB, not the bias or VCM, set the reset count
     - serious
     - the wakeup run counts each integrator's reset cycles to within 1 mV
       of its value at release; the power-down levels start int1 at avss
       and int2 at VCM, for 6 cycles or fewer at every corner, and N_RST = 9
       keeps half again over that
     - project rows ``int1_reset_cycles`` and ``int2_reset_cycles`` (at
       most 6) at every corner; ``int1_state_at_release``,
       ``int2_state_at_release`` and ``vcm_at_release``
   * - Y8
     - the state at release refused fewer than two cycles between release
       and VALID, so N_RUN = 1 voided the wakeup rows
     - serious
     - the converting value is read over the 64 cycles that follow VALID,
       whatever N_RUN is
     - ``tests/test_measure.py`` (the state at release with N_RUN of 0, 1
       and 2, a record that ends before the window, VALID before the
       release, and the reset count of a value still moving at release);
       ``tests/test_wakeup_bench.py`` (the cycles to VALID from the
       counts); the wakeup run at every corner with N_RUN = 1
   * - Y9
     - MOS delays are shortest at ff, 3.6 V, -40 C and longest at ss,
       3.0 V, 105 C, which no corner ran, and no row held the gap
     - serious
     - the chains were sized at both conditions, which the clkgen rows run
       besides the corners; a crossing at ff, 3.6 V, -40 C with bcs
       passives runs every bench
     - ``clkgen_gap`` and ``clkgen_phase`` with ``at = {temp = [-40,
       105]}``; ``make crossings`` at ``fast_cold_3v6``
   * - Y10
     - the time-point budget rested on a diagnostic with both gap delays
       removed
     - moderate
     - the points per converting cycle were counted on the rebuilt clkgen
       before its depth was fixed, and trtol 1 was compared with xtrtol 7
       at tt and fast
     - design notes sections 11 and 13; ``points_per_cycle`` in every
       wakeup run
   * - Y11
     - counts sized while the integrators started from leakage would be
       sized again once power-down set their levels, and a 2.5 us finder
       stopped before a short wake-up's release
     - moderate
     - the power-down levels first, then the counts; the finder ran 4 us
     - design notes sections 11 and 12
