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
test or run that covers it. "Open" names the part of the macro that will cover
it once built; every open item also stands in ``signoff/pending``.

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
     - ``ota2.range_v`` printed at every corner; the sndr bench (open, model)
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
       ramp bench and the Icarus run from random flop states (open, logic
       bench)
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
     - open: the sndr bench and a model test of the ideal loop (69.7 +- 0.3 dB)
   * - B2
     - decap fill and a clock buffer ahead of the PD gate break the 0.2 uA
       DVDD line, and d_cosim draws no current
     - serious
     - fill cells only, no buffer between CLK and its PD gate (``clk_run`` is
       one AND gate), and the powerdown deck runs the sequencer's cells
     - ``powerdown.dvdd_ua`` at every corner; the flow (open) for the fill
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
     - open: the sndr bench, with this rule in its pending entry
