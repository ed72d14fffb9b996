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

===.. list-table::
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
     - switched-capacitor, Cc 100 fF and Cs 50 fF each side, refreshed in phi1 and shared in phi2, one per OTA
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
