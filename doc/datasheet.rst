.. ----------------------------------------------------------------------------
.. datasheet.rst  ashdelta modulator macro datasheet
.. ----------------------------------------------------------------------------

==========================================================
ashdelta second-order switched-capacitor modulator, SG13G2
==========================================================

1 Description
=============

ashdelta is a single-bit, second-order, switched-capacitor delta-sigma
modulator for IHP SG13G2. It samples at 5.12 MHz and converts a 40 kHz band
at an oversampling ratio of 64. The loop is the second-order stage of "Highly
Linear 2.5-V CMOS ΣΔ Modulator for ADSL+" (section II), with integrator
weights 0.25/0.25 and 1/0.5. The first integrator's input and feedback share
one 0.5 pF sampling capacitor each side, so the input and feedback gains are
equal by construction, and every sampling capacitor is switched at its bottom
plate on delayed phases.

The analog core runs from AVDD on sg13_hv MOS, cap_cmim and rppd. The
interface and the wake-up sequencer run from DVDD. PD stops every static
current, and VALID rises a fixed number of clock cycles after PD is released.

2 Pins
======

The macro has the pins below.

=============  =========  ============  ==================================================
pin            direction  domain        function
=============  =========  ============  ==================================================
AVDD, AVSS     supply     3.0-3.6 V     analog supply and ground
DVDD, DVSS     supply     1.08-1.32 V   interface supply; DVSS is joined to AVSS outside
VINP, VINN     input      analog        x = (VINP - VINN)/(VREFP - VREFN)
VREFP, VREFN   input      analog        2.3 V and 0.7 V nominal, 1.6 V differential full scale
CLK            input      DVDD          5.12 MHz, 50 % duty
PD             input      DVDD          power-down, active high, asynchronous
BS             output     DVDD          decision, 1 for +1; changes after CLK rises
VALID          output     DVDD          corrected mean valid; falls with PD
=============  =========  ============  ==================================================

3 Operation
===========

3.1 Conversion
--------------

CLK high is phi1 and CLK low is phi2, less the non-overlap gap. The
integrators sample in phi1 and integrate in phi2. The comparator strobes the
second integrator on phi1 rising, after phi2d has fallen, and its SR latch
holds the decision through the next phi2, in which it selects the references
for both integrators. In units of full scale the loop obeys

.. code-block:: text

   y1[k] = y1[k-1] + 0.25 (x - d[k-1])
   y2[k] = y2[k-1] + y1[k-1] - 0.5 d[k-1]
   d[k]  = sign(y2[k])

and BS maps to d = +1 when high and -1 when low.

3.2 Wake-up
-----------

PD high holds every bias gate at its rail, opens the bias start-up and the
VCM divider, stops the phases, clears the comparator's latch and resets the
sequencer. CLK may keep running in power-down, and it drives one gate only.
After PD falls, the events follow in the order below. Cycle 1 begins at the
first rising CLK edge after PD falls.

======  ==============================================================
cycle   event
======  ==============================================================
0       PD falls, the bias starts without a clock (0.2 us)
2.5     enable rises on a falling CLK edge and the phases start; the
        integrators are held in reset (Cint shorted)
18.5    reset released (N_RST = 16)
34.5    VALID rises (N_RUN = 16), 6.53 us after PD at every corner
======  ==============================================================

In power-down the integrator outputs drift to a level set by leakage (about
0.06 V at slow and 3.4 V at fast). While the integrators are in reset, each
CMFB refreshes a 200 fF capacitor a side besides its 50 fF one, so that its
charge reaches the converting value within the reset window, and the VCM
divider's low resistance keeps VCM within a millivolt of its converting
value. At release each integrator's output common mode is within «REL» of
its converting value.

3.3 Corrected mean
------------------

The corrected mean reads a DC input without a decimator. With d = +/-1 from BS
and y1 the first integrator's differential state in units of VREFP - VREFN,
it is mean(d) + (y1 at the end - y1 at the start)/16 over the 64 cycles after
VALID. The two samples of y1 are taken at the rising CLK edges that end the
phi2 before the window and the window's last phi2, so they enclose exactly
the 64 decisions that the first integrator subtracts. It removes the quantizer
residue and leaves offset, gain and settling error.

3.4 Supplies and references
---------------------------

PD must be held high while AVDD or DVDD ramps. While DVDD is absent the PD
level shifter keeps the analog side powered down. VREFP, VREFN, VINP and VINN
must not rise above AVDD while it ramps, because the VCM divider's PMOS switch
would forward-bias its well.

While the macro converts, the VCM divider draws «IREF» DC from VREFP into
VREFN besides the sampling charge. It lowers the full scale seen at the pins
by the drop across the references' source impedances, about 1.7 % for the
100 ohm sources of the benches, which the corrected mean reads as a gain
error. A source impedance under 10 ohm keeps it below 0.2 %.

4 Characteristics
=================

The figures below are from one run of ``.ci/run`` on a clean clone of commit
7afc09b, through ``signoff run signoff/ashdelta.toml``. The first integrator
is simulated from its extracted layout (Magic's extraction with its fingers
merged again) wherever a bench holds it, and every other block from its
schematic with junction areas and estimated wire loads; rows marked
extracted hold only drawn cells. The wake-up figures are from the whole
circuit with the sequencer co-simulated in Icarus, DC input at x = 0.3,
inputs through 500 ohm, references through 100 ohm, CLK and PD through 50 ohm
with 1 ns edges. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C,
wcs passives) and fast (ff, 3.6 V, 105 C, bcs passives).

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - parameter
     - limit
     - tt
     - slow
     - fast
     - bench
   * - active power, all supplies and references
     - at most 4 mW at tt
     - 2.26 mW
     - not a row
     - not a row
     - wakeup
   * - power-down current, CLK running
     - at most 2 uA
     - 0.010 uA
     - 0.004 uA
     - 0.568 uA
     - powerdown
   * - PD release to VALID
     - at most 20 us
     - 6.53 us
     - 6.53 us
     - 6.53 us
     - wakeup
   * - corrected mean at x = 0.3, untrimmed
     - 0.28 to 0.32
     - 0.3007
     - 0.3007
     - 0.3010
     - wakeup
   * - narrowest phase, enable to VALID
     - at least 90 ns (own)
     - 92.5 ns
     - 91.6 ns
     - 93.3 ns
     - wakeup
   * - phi2d falling to a decision edge
     - at least 1 ns (own)
     - 3.83 ns
     - 4.44 ns
     - 3.39 ns
     - wakeup
   * - int1, int2 common mode at release against conversion
     - at most 10 mV (own, unmet)
     - 10.2, 13.3 mV
     - 6.8, 9.8 mV
     - 14.3, 17.2 mV
     - wakeup
   * - VCM at release against conversion
     - at most 1 mV (own, unmet)
     - 5.8 mV
     - 4.0 mV
     - 7.4 mV
     - wakeup
   * - ota1 DC gain (extracted)
     - at least 60 dB
     - 64.4 dB
     - 63.3 dB
     - 65.0 dB
     - ota1
   * - ota1 phase margin, worst of phi1, phi2, reset (extracted)
     - at least 60 deg
     - 83.5 deg
     - 84.6 deg
     - 82.4 deg
     - ota1
   * - ota2 phase margin, worst of phi1, phi2, reset
     - at least 45 deg
     - 76.6 deg
     - 76.7 deg
     - 76.0 deg
     - ota2
   * - ota2 output range each side at 40 dB, CMFB acting
     - at least 0.9 V (own)
     - 1.07 V
     - 1.13 V
     - 0.94 V
     - ota2_range
   * - CMFB recovery, first and second OTA
     - at most 90 ns
     - 30.0, 11.3 ns
     - 31.1, 13.2 ns
     - 31.0, 7.8 ns
     - cmfb1, cmfb2
   * - first integrator settling to 0.1 % (extracted)
     - at most 90 ns
     - 28.7 ns
     - 36.1 ns
     - 24.0 ns
     - settle
   * - bias start after PD release or supply ramp
     - at most 5 us, own 2 us
     - 0.21 us
     - 0.18 us
     - 0.24 us
     - startup
   * - bias output current
     - 5 to 20 uA (own)
     - 10.4 uA
     - 7.75 uA
     - 15.0 uA
     - startup
   * - level shifter delay, worst of four supply pairs
     - at most 10 ns (own)
     - 1.17 ns
     - 1.51 ns
     - 0.99 ns
     - lsup
   * - CLK duty distortion in the shifter
     - at most 2 ns (own)
     - 0.34 ns
     - 0.63 ns
     - 0.18 ns
     - lsup
   * - current after either supply ramp with PD high
     - at most 2 uA (own)
     - 0.018 uA
     - 0.010 uA
     - 0.574 uA
     - ramp

Under mismatch at tt, with 20 fixed seeds, the worst ota1 offset is -0.0037
of full scale (limit 0.01) and the worst comparator offset -0.0078 (limit
0.02), both from the offsets bench on the schematic.

The drawn first integrator alone (``signoff run signoff/int1.toml``) passes
DRC and LVS and settles to 0.1 % in 28.7 ns at tt, 36.1 ns at slow and 24.0 ns
at fast on Magic's own extraction with one MOS a finger.

.. figure:: wakeup_tt.png

   Wake-up at tt with x = 0.3 (extracted int1, rest schematic, wakeup bench
   of the same CI run, drawn by ``ashdelta/plots.py``).

The rows still open are listed in ``signoff/pending`` with their figures: the
model and its SNDR, the sequencer's own bench, the integrators' and
VCM's state at reset release, and the wakeup run's CPU time.

5 Blocks
========

Each block is one SPICE subcircuit in ``cells/``. The table gives its
topology and its current at tt from its own bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 12 68 20

   * - block
     - topology
     - current, tt
   * - ota1
     - folded cascode, PMOS input pair 60/0.5 um at 80 uA each, NMOS sinks split between a fixed bias and the CMFB input
     - 402 uA
   * - ota2
     - the same topology, scaled (input pair 30/0.5 um)
     - 153 uA
   * - cmfb
     - switched-capacitor, Cc 100 fF and Cs 50 fF each side, refreshed in phi1 and shared in phi2, one per OTA; a 200 fF capacitor each side shares in every phi2 and is refreshed only while the integrators are in reset
     - none
   * - tgate
     - NMOS 6/0.45 um and PMOS 16/0.4 um, Ron at most 644 ohm over 0.6 to 2.4 V at slow
     - none
   * - comparator
     - NMOS preamplifier (gain about 4), StrongARM latch on phi1, NOR SR latch cleared by PD
     - 43 uA
   * - bias
     - beta multiplier with rppd (5 uA a branch), three 10 uA sinks, start-up off in PD, rppd VCM divider across the references switched at both ends, 10 pF decoupling
     - 58 uA with the divider
   * - clkgen
     - enable retimed on both clock edges, NOR3 non-overlap gates, delayed phases, two-stage drivers
     - dynamic
   * - dacsel
     - interlocked NAND3 selects with drivers
     - dynamic
   * - lsup, lspd
     - mirror-type shifters with a keeper and no static current; lspd powers up with its output high while DVDD is absent
     - none
   * - lsdn
     - two DVDD inverters
     - none
   * - wake_seq
     - SystemVerilog, 33 kit cells after synthesis, about 700 um2
     - leakage

6 Layout and area
=================

The first integrator is drawn by ``layout/int1.tcl`` in batch Magic from the
kit's device generators (``make layout``), with ota1 (``layout/ota1.tcl``),
the CMFB and the transmission gate as cells of their own. Every MOS carries
its own guard ring, and only AVSS taps the substrate. Cs1 and Cint1 are built
from one 18.3 um cap_cmim unit, so that the 0.25 weight is a count of units
(one Cs1 unit and four Cint1 units each side). The ten units sit in two rows
of five in common centroid, Cs1p and Cs1n in the middle column, inside a ring
of 18 dummy units whose plates are tied to AVSS. ota1's input pair is one
interdigitated device with dummy fingers tied to the tail, and its sinks,
cascodes and sources are mirrored pairs about the cell's axis.

.. figure:: int1_layout.png

   The drawn first integrator (rendered from ``build/gds/int1.gds`` by
   ``ashdelta/layout_png.py``). The capacitor array is at the left, ota1 at
   the right above the CMFB, and the twelve transmission gates below.

The drawn cells pass the kit's KLayout DRC with no error and match their
schematics in LVS (``signoff run signoff/int1.toml``). The areas below are
from that LVS, and the rest of the macro is estimated by ``make area`` from
its netlists: each device's footprint, times the routing factor of the drawn
ota1 (1.72), with the sequencer's synthesised cell area at 60 % utilisation.

=======================  ==========  ======================================
part                     area, um2   source
=======================  ==========  ======================================
int1                     39,141      drawn (251.5 x 155.6 um)
ota1 (in int1)           4,783       drawn
cmfb (in int1)           3,610       drawn
int2                     11,293      estimate, drawn cmfb and tgate
bias with 10 pF VCM cap  14,789      estimate
clkgen                   3,200       estimate
comparator               804         estimate
wake_seq                 1,170       estimate from 702 um2 of kit cells
whole macro              90,132      estimate, with 14 pF of decoupling
=======================  ==========  ======================================

7 Not covered
=============

The behavioural model, the SNDR row and the model's agreement with the
transistors are not built yet, and neither are the sequencer's self-checking
bench and its reset test in Icarus. Only the first
integrator is drawn; every other block is simulated from its schematic with
estimated wire loads. Antenna and density rules are not run on the drawn
cells, and mismatch is simulated at tt only, for the ota1 and comparator
offsets. The wake-up run's CPU time is above its budget (``wakeup_cpu`` in
``signoff/pending``).
