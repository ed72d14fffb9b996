# ashdelta

ashdelta is a second-order, single-bit, switched-capacitor delta-sigma
modulator macro on IHP SG13G2. It samples at 5.12 MHz and converts a 40 kHz
band at an oversampling ratio of 64. It is meant for industrial motor-current
and vibration sensing chips that duty-cycle the converter between bursts, so
it has a power-down input that stops every static current and a wake-up
sequencer that raises VALID a fixed number of clock cycles after release.

The analog core runs from AVDD (3.0 to 3.6 V) on sg13_hv MOS, cap_cmim and
rppd, and every block is a hand-written SPICE subcircuit in `cells/`. The
interface and the wake-up sequencer (`rtl/wake_seq.sv`) run from DVDD (1.08
to 1.32 V).

## 1 Block diagram

```
            DVDD domain                 |            AVDD domain
                                        |
  CLK ---+-> wake_seq --clk_run--> lsup -+-> clkgen --phi1, phi2, phi1d, phi2d
  PD  ---+      |  enable ------> lsup -+      |
         |      |  reset_int ---> lsup -+------+------------------+
         +------+-----------------> lspd -> bias --ib, vcm        |
                |                       |      |                  |
  VALID <-------+                       |  VINP, VINN --> int1 --> int2 --> comparator --q
                                        |  VREFP, VREFN -->  ^        ^           |
  BS <------------------------------ lsdn <-------------------+--------+-- dacsel <-+
```

The loop is the second-order stage of "Highly Linear 2.5-V CMOS ΣΔ Modulator
for ADSL+" (section II), with integrator weights 0.25/0.25 and 1/0.5. The
first integrator's input and feedback share one sampling capacitor (0.5 pF
each side), and every sampling capacitor is switched at its bottom plate on
delayed phases.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the `signoff` command of this machine, ngspice 45 with
d_cosim, Icarus Verilog, Yosys with `read_slang`, and the IHP SG13G2 kit under
`$PDK_ROOT`. Python packages are listed in `requirements.txt`. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs the whole-circuit wake-up at tt, printing its figures |
| `make test` | what CI runs: the Python tests, `signoff run` on every configuration in `signoff/`, then the pending list |

PD must be held high while AVDD or DVDD ramps. While DVDD is absent the PD
level shifter keeps the analog side powered down.
