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

The table below gives the locked rows and the project's own rows. Every
figure is from the schematic (no layout is drawn yet), from the CI runs of `signoff run` on
the configuration `signoff/ashdelta.toml`, worst of tt, slow and fast unless
a corner is named. Rows marked open stand in `signoff/pending` with their
reason.

| row | figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|---|
| active_power | active_mw | at most 4 mW at tt | 2.24 | | | wakeup |
| powerdown_current | ipd_ua | at most 2 uA | 0.010 | 0.004 | 0.577 | powerdown |
| valid_time | valid_us | at most 20 us | 6.53 | 6.53 | 6.53 | wakeup |
| corrected_mean_tt, corrected_mean | cmean | 0.28 to 0.32 | 0.3005 | 0.3005 | 0.3009 | wakeup |
| model_agreement | model_error | -0.01 to 0.01 | open (no model yet) | | | wakeup |
| ota1_gain | gain_db | at least 60 dB | 64.4 | 63.3 | 65.0 | ota1 |
| ota1_phase_margin | pm_deg | at least 60 deg | 83.2 | 84.4 | 82.1 | ota1 |
| ota2_phase_margin | pm_deg | at least 45 deg | 75.5 | 75.8 | 74.9 | ota2 |
| cmfb1_recovery | recover_ns | at most 90 ns | 38.9 | 36.9 | 42.7 | cmfb1 |
| cmfb2_recovery | recover_ns | at most 90 ns | 21.0 | 20.5 | 22.1 | cmfb2 |
| int1_settling | settle_ns | at most 90 ns | 20.9 | 26.7 | 17.1 | settle |
| bias_startup, bias_startup_project | start_us | at most 5 us, own 2 us | 0.21 | 0.18 | 0.24 | startup |
| lsup_flips | flips | 1 at AVDD 3.0/3.6 V, DVDD 1.08/1.32 V | 1 | 1 | 1 | lsup |
| lsup_delay | delay_ns | at most 10 ns | 1.17 | 1.51 | 0.99 | lsup |
| lsup_duty | duty_ns | at most 2 ns | 0.34 | 0.63 | 0.18 | lsup |
| decision_before_feedback | q_after_phi2d_ns | at least 1 ns | 3.77 | 4.36 | 3.34 | wakeup |
| phase_width | min_phase_ns | at least 90 ns | 92.7 | 91.5 | 93.5 | wakeup |
| ota1_offset, comparator_offset | vos_fs | 0.01, 0.02 of full scale | open (offsets bench) | | | offsets |
| sndr | sndr_db | at least 68 dB | open (model) | | | sndr |
| logic and flow rows | | | open (sequencer bench and flow) | | | logic, flow |

The wake-up at tt from the same run is shown below (schematic, drawn by
`ashdelta/plots.py` from the wakeup bench's record of that run).

![wake-up at tt](doc/wakeup_tt.png)

The extracted rows (ota1_gain, ota1_phase_margin, cmfb1_recovery,
int1_settling) are held to the schematic until the first integrator is drawn.

## 3 Use

The project needs the `signoff` command of this machine, ngspice 45 with
d_cosim, Icarus Verilog, Yosys with `read_slang`, and the IHP SG13G2 kit under
`$PDK_ROOT`. Python packages are listed in `requirements.txt`. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs the whole-circuit wake-up at tt, printing its figures (about 40 minutes of CPU) |
| `make plots` | redraws `doc/wakeup_tt.png` from the last `make` run |
| `make test` | what CI runs: the Python tests, `signoff run` on every configuration in `signoff/`, then the pending list |

PD must be held high while AVDD or DVDD ramps. While DVDD is absent the PD
level shifter keeps the analog side powered down.
