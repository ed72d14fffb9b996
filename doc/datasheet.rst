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
VCM divider's top switch, turns the VCM buffer off, stops the phases, clears
the comparator's latch, resets the sequencer and holds both integrators in
reset. CLK may keep running in power-down, and it drives one gate only. After
PD falls, the events follow in the order below. Cycle 1 begins at the first
rising CLK edge after PD falls.

======  ==============================================================
cycle   event
======  ==============================================================
0       PD falls, the bias starts without a clock (0.4 us)
2.5     enable rises on a falling CLK edge and the phases start; the
        integrators are held in reset (Cint shorted)
11.5    reset released (N_RST = 9)
12.5    VALID rises (N_RUN = 1), 2.24 us after PD at every corner
======  ==============================================================

In power-down every node of the integrators and of VCM that holds charge is
set to a level, except int1's sampling bottom plates, which are left to
leakage between the input and reference switches. The levels are given in
the table below.

============================  =================================================
node                          level in power-down
============================  =================================================
int1 outputs and summing      AVSS
int2 outputs and summing      VCM
VCM                           VREFN, through a 1 um by 4 um switch
sampling top plates           VCM (both integrators' phi1 switches held closed)
int2 sampling bottom plates   VCM
CMFB Cs and Cr                VCM against vbc at AVSS (their refresh charge)
CMFB cmc                      AVSS
============================  =================================================

int1 rests lower than int2 because the sink gates on its cmc take more charge
from Cc while the bias starts. From these levels each integrator's output
common mode is within 1 mV of its value at reset release after 6 reset
cycles at every corner, so N_RST = 9 keeps half again over it; the bias
start (at most 0.47 us) and VCM's settling (below) end earlier. While the
integrators are in reset, each CMFB refreshes a 200 fF capacitor a side
besides its 50 fF one. The VCM buffer settles within 0.72 us of PD falling
and holds VCM through the change of load between reset and conversion with an
output resistance of at most 2.1 kohm. At release int1's output common mode
is within 0.7 mV and int2's within 2.4 mV of its converting value (the mean
at the same phase over the 64 cycles after VALID), and VCM within 0.22 mV of
its own, at every corner. The converting value itself moves with the input,
because in conversion the integrators' common mode follows their differential
output, by 2.7 to 4.6 mV rms from cycle to cycle.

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

VCM is buffered from a 3 uA divider across the references, so the reference
inputs carry the sampling charge and that divider current only. The table
below gives the reference input current while converting.

===============================  ===================  =========================
quantity                         value                source
===============================  ===================  =========================
average current into VREFP       6.5 uA               wakeup bench, x = 0.3
DC current of the VCM divider    3.0, 3.2 and 3.5 uA  vcm_buffer bench, slow,
                                                      tt and fast
===============================  ===================  =========================

The sampling charge settles through a source impedance of a few kilohms
within each phase, so only the divider's DC current drops across the
references' source impedances. It lowers the full scale by 2 R I / 1.6 V for
a source impedance R on each reference, so at most 220 ohm on each reference
keeps that gain error within 0.1 % at every corner.

4 Characteristics
=================

The figures below are from one run of ``.ci/run`` with an empty HOME on a
clean clone of commit f92cf4b, in which both configurations ended SIGNOFF
PASS. The first integrator is simulated from its extracted layout (Magic's
extraction with its fingers merged again) wherever a bench holds it, and every
other block from its schematic with junction areas and estimated wire loads.
The wake-up figures are from the whole circuit with the sequencer co-simulated
in Icarus, DC input at x = 0.3, inputs through 500 ohm, references through 100
ohm, CLK and PD through 50 ohm with 1 ns edges. The corners are tt (3.3 V, 27
C), slow (ss, 3.0 V, -40 C, wcs passives) and fast (ff, 3.6 V, 105 C, bcs
passives). Rows that hold at one corner only are blank at the others, and
"own" marks the project's rows.

.. include:: results.rst

The drawn first integrator alone (``signoff run signoff/int1.toml``) passes
DRC and LVS and settles to 0.1 % in 28.2 ns at tt, 36.8 ns at slow and 21.6 ns
at fast on Magic's own extraction with one MOS a finger.

.. figure:: wakeup_tt.png

   Wake-up at tt with x = 0.3 (extracted int1, rest schematic, wakeup bench
   of the same CI run, drawn by ``ashdelta/plots.py``).

In that run ``signoff/int1.toml`` and ``signoff/ashdelta.toml`` end in SIGNOFF
PASS, with every row met, and the four planted faults are caught (a bias
start-up slip by ``bias_current``, ota2's cascode bias by ``sndr``, a
synchronous PD in the sequencer by ``logic_bench`` and a Cs1 unit with its
plates exchanged by LVS). The stretch SNDR row (74 dB) lies above the ideal
loop (about 69.3 dB at 13 kHz) and stays unmet at 69.07 dB. The clkgen rows
run each corner at -40 C and 105 C and give the worse. The project's own open
items stand in ``signoff/pending``: one operating point of the ota2 bench that
converges only by the transient fallback, the powerdown crossing at ss, 3.0 V,
-40 C with bcs passives, the operating point between the corners and
crossings, the power-down levels left to leakage in int1, and the blocks not
yet drawn. The power-down current at fast is 0.585 uA, 22 nA above its figure
before the power-down levels were set.

5 Dynamic performance
=====================

The SNDR row of section 4 is the behavioural model's (section 9), run with
the block parameters that the sndr bench simulates at each corner. The input
is a
-6 dBFS sine (0.8 V peak differential), bin-centred at 1.016, 5.078 and
13.047 kHz, and each figure is the SNDR in 40 kHz of a power spectrum
averaged over 32 records of 2^16 cycles (Blackman window, fixed seeds, about
+-0.16 dB of scatter). The row takes the lowest of the three. Each tone's
figure and each term's share, at every corner, are in the table of
section 9.

The ideal loop alone (no noise, infinite gain) reads about 69.3 dB at 13 kHz,
where its third harmonic falls in band, so the circuit's terms take only a few
tenths of a decibel. Each term's share is read by switching that term alone
off in the same records. The shares are differences of two 32-record averages
and scatter by about 0.2 dB (one standard deviation). The largest is kT/C's
0.40 dB at tt, about two standard deviations of that scatter, and none exceeds
0.33 dB at slow or fast. ota1's sampled noise is an estimate from .noise. It
is about 1.5 times the kT/C of Cs1, three times the plan's half, but the loop
is limited by its quantization noise, and the share of ota1's noise stays
within the scatter.

.. figure:: sndr_level.png

   SNDR against input level at 5 kHz, 8 records a level (model, tt block
   parameters of the CI run, ``make model-plots``).

.. figure:: spectrum.png

   Output spectrum at -6 dBFS and 5 kHz, 8 averaged records (model, tt block
   parameters of the CI run). The signal's Blackman lobe spreads over seven
   bins, so its peak bin reads below -6 dBFS.

6 Blocks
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
     - NMOS preamplifier (gain about 4) with a 2 uA bleed in each load, StrongARM latch on phi1, NOR SR latch cleared by PD
     - 48 uA
   * - bias
     - beta multiplier with rppd (5 uA a branch), three 10 uA sinks, start-up off in PD; a 3 uA rppd divider across the references, off at its top in PD, and a unity-gain buffer (NMOS pair 160/1 um, 45 uA) driving the 10 pF VCM capacitor, off in PD
     - 88 uA from AVDD, 3.2 uA from VREFP into the divider
   * - clkgen
     - enable retimed on both clock edges, NOR3 non-overlap gates, delayed phases from chains of inverters loaded by MOS gates (seven stages for each fall delay, ten for each gap), every edge within 0.31 ns at slow, two-stage drivers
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

7 Sequencer
===========

The sequencer (``rtl/wake_seq.sv``) takes PD as its asynchronous reset,
releases it through a two-flop synchroniser on the gated clock and changes
its enables on the falling CLK edge. Its counts N_RST and N_RUN are
parameters (9 and 1). The CLK pin reaches one gate only, which stops the
clock in power-down.

The logic bench (``benches/logic.sh``) runs two testbenches in Icarus. The
first drives seven sequencers (N_RST, N_RUN of 9/1, 16/16, 1/1, 1/5, 5/1,
3/3 and 3/5) against a reference model that counts falling edges of the gated clock
since PD fell, through whole wake-ups, PD asserted in every state in either
CLK level, PD pulses from 0.1 ns to almost half a cycle, and CLK stopped high
or low for up to 3 us. It compares every output after every CLK and PD edge
(266,156 checks). The second starts every flop of the RTL (at two
count settings) and of the synthesised gate netlist at random 0, 1 or X, from
300 fixed seeds, asserts PD, and counts outputs still unknown after it. The
flow bench (``benches/flow.sh``) takes the RTL through the kit's stock
OpenROAD flow with CORNERS slow and fast and a 5 % derate, fill cells only,
and the CLK net marked dont_touch. Their figures are in section 4.

PD is asynchronous, so the flow's constraints bound it to 10 ns to the
resets and the clock gate without a hold or removal check. The enables are
given 20 ns before the next rising edge, for the level shifters and clkgen.
Both corners use the flow's nominal parasitic extraction.

8 Layout and area
=================

The first integrator is drawn by ``layout/int1.tcl`` in batch Magic (built by ``layout/build.tcl``) from the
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
int2                     11,388      estimate, drawn cmfb and tgate
bias with 10 pF VCM cap  19,776      estimate
clkgen                   3,697       estimate
comparator               839         estimate
wake_seq                 1,125       estimate from 675 um2 of kit cells
whole macro              96,230      estimate, with 14 pF of decoupling
=======================  ==========  ======================================

9 Behavioural model
===================

``ashdelta/model.py`` steps both integrators once a cycle, in volts
differential, for many records at once. In phi1 of cycle k the comparator
decides on the second integrator's state, with its offset Vos and hysteresis
Vh,

.. code-block:: text

   d[k] = +1 if y2[k-1] + Vos > -(Vh/2) d[k-1], otherwise -1

while Cs1 samples the input at the instant kT + dt (dt the clock jitter) with
the kT/C noise of both phases, and Cs2a and Cs2b sample y1[k-1] with theirs.
In phi2 each integrator conserves the charge on its summing nodes. With u the
OTA's differential input, which its DC transfer curve y = F(u) ties to the
output, and Q the charge that the sampling capacitors bring,

.. code-block:: text

   Cint y[k] + (Cint + Cs) u[k] = Cint y[k-1] + Cint u[k-1] + Q[k]
   Q1[k] = Cs1 (x[k] + n1[k] - d[k] Vref)
   Q2[k] = Cs2a (y1[k-1] + na[k] - d[k] Vref) + Cs2b (y1[k-1] + nb[k])

where Vref is VREFP - VREFN. The left side rises with u, so u[k] and y[k] are
read from a table of the curve, which sets both the gain at each swing and
the output range. The step of y[k] is then limited by slewing and linear
settling over the 91 ns of phi2. With infinite gain and full settling the
equations reduce to those of section 3.1. The model's corrected mean is taken
as in section 3.3, starting from y1 = y2 = 0 at reset release.

Each term below has a switch, so that it can be turned off alone.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - term
     - source of its figures
   * - kT/C
     - 4kT/C a capacitor pair, both phases, at the corner's temperature, for
       Cs1, Cs2a and Cs2b; the capacitances are those of the cap_cmim devices
       between the named nets of int1 (from the netlist that the bench is
       given, the extraction where drawn) and of int2, simulated at the
       corner
   * - ota1 noise
     - ``.noise`` of ota1 in int1's phi2 network (``benches/model/ota1_noise.spice``),
       the OTA's devices only, integrated to 10 GHz at the output and
       referred to the summing node by beta = Cint1/(Cint1 + Cs1); the
       summing node's sample at the end of phi2 is the charge that stays in
       Cs1, so it is added to the input once a cycle. It is an estimate, and
       a test checks it against 2kT gamma n/(beta C_L) by hand
   * - gain and range
     - each OTA's DC transfer curve (``benches/model/ota_dc.spice``) over
       +-0.3 V of input, with an ideal common-mode loop in place of the
       switched CMFB
   * - settling
     - slew rate and linear time constant of int1 and int2 read from the
       settle bench's long phi2 (the same deck as the settle row, with the
       waveforms written out)
   * - comparator
     - offset and hysteresis from the comparator bench (no mismatch)
   * - jitter
     - 10 ps rms on the input sampling instant, the budget for the clock
       source; the macro's own clock path is not simulated for jitter

.. include:: model_parameters.rst

10 Not covered
==============

Only the first integrator is drawn; every other block is simulated from its
schematic with estimated wire loads. Antenna and density rules are not run on
the drawn cells, and mismatch is simulated at tt only, for the ota1 and
comparator offsets. The model leaves out charge injection, the references'
source impedance, ota2's and the comparator's noise, the CMFB's dynamics, the
summing nodes' parasitic capacitance and mismatch, and its corrected mean
lies within 0.0005 of the transistors' at every corner. Its ota1 noise is an
estimate from .noise, and its jitter a budget figure. The model test of the
ideal loop reads 70.38 dB from 8 records against 69.7 +- 0.3 dB and is kept
as a listed miss. The integrators' common mode in conversion follows their
differential output by about 10 mV a volt, through the CMFB's unequal
sensing of the two outputs in the drawn cells. In power-down int1's sampling
bottom plates and ota1's internal nodes are left to leakage. The whole
macro's operating point with PD high converges by gmin stepping at the three
corners and the seven crossings, but the condition at which it fails moves
with small changes of the netlist, and the powerdown bench's operating point
at ss, 3.0 V, -40 C with bcs passives fell back to the transient one and
failed (``signoff/pending``).
