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

The table below gives the locked rows and the project's own rows, from one
run of `.ci/run` on a clean clone of commit 7afc09b (`signoff run` on
`signoff/ashdelta.toml` and `signoff/int1.toml`, SIGNOFF OPEN on the first
and PASS on the second). The first integrator is drawn, and every bench that
holds it simulates its extraction (Magic's, with the fingers merged again by
`make extracted`), while the other blocks stay schematic with junction areas
and estimated wire loads. The source column says which. Rows marked open
stand in `signoff/pending` with their reason and best figure.

| row | figure | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|---|
| active_power | active_mw | at most 4 mW at tt | 2.26 | | | extracted int1, rest schematic | wakeup |
| powerdown_current | ipd_ua | at most 2 uA | 0.010 | 0.004 | 0.568 | extracted int1, rest schematic | powerdown |
| valid_time | valid_us | at most 20 us (10 us stretch) | 6.53 | 6.53 | 6.53 | extracted int1, rest schematic | wakeup |
| corrected_mean_tt, corrected_mean | cmean | 0.28 to 0.32 | 0.3007 | 0.3007 | 0.3010 | extracted int1, rest schematic | wakeup |
| model_agreement | model_error | -0.01 to 0.01 | open (no model yet) | | | | wakeup |
| ota1_gain | gain_db | at least 60 dB | 64.4 | 63.3 | 65.0 | extracted | ota1 |
| ota1_phase_margin | pm_deg | at least 60 deg | 83.5 | 84.6 | 82.4 | extracted | ota1 |
| ota2_phase_margin | pm_deg | at least 45 deg | 76.6 | 76.7 | 76.0 | schematic ota2, extracted CMFB | ota2 |
| cmfb1_recovery | recover_ns | at most 90 ns | 30.0 | 31.1 | 31.0 | extracted int1, schematic ota2 load | cmfb1 |
| cmfb2_recovery | recover_ns | at most 90 ns | 11.3 | 13.2 | 7.8 | schematic ota2, extracted CMFB and switches | cmfb2 |
| int1_settling (macro) | settle_ns | at most 90 ns | 28.7 | 36.1 | 24.0 | extracted int1, schematic ota2 load | settle |
| int1_settling (int1.toml) | settle_ns | at most 90 ns | 28.7 | 36.1 | 24.0 | extracted (Magic, one MOS a finger) | settle |
| bias_startup, bias_startup_project | start_us | at most 5 us, own 2 us | 0.21 | 0.18 | 0.24 | schematic | startup |
| bias_current | ib_ua | own, 5 to 20 uA | 10.4 | 7.75 | 15.0 | schematic | startup |
| ota1_offset | vos_fs | within 0.01 of full scale, 20 samples at tt | worst -0.0037 | | | schematic, mismatch | offsets |
| comparator_offset | vos_fs | within 0.02 of full scale, 20 samples at tt | worst -0.0078 | | | schematic, mismatch | offsets |
| ota2_range | range_v | own, at least 0.9 V each side | 1.07 | 1.13 | 0.94 | schematic ota2, extracted CMFB | ota2_range |
| lsup_flips | flips | own, 1 at AVDD 3.0/3.6 V, DVDD 1.08/1.32 V | 1 | 1 | 1 | schematic | lsup |
| lsup_delay | delay_ns | own, at most 10 ns | 1.17 | 1.51 | 0.99 | schematic | lsup |
| lsup_duty | duty_ns | own, at most 2 ns | 0.34 | 0.63 | 0.18 | schematic | lsup |
| decision_before_feedback | q_after_phi2d_ns | own, at least 1 ns | 3.83 | 4.44 | 3.39 | extracted int1, rest schematic | wakeup |
| phase_width | min_phase_ns | own, at least 90 ns | 92.5 | 91.6 | 93.3 | extracted int1, rest schematic | wakeup |
| int1_state_at_release | y1_cm_error_mv | own, at most 10 mV | 10.2 | 6.8 | 14.3 | open, unmet | wakeup |
| int2_state_at_release | y2_cm_error_mv | own, at most 10 mV | 13.3 | 9.8 | 17.2 | open, unmet | wakeup |
| vcm_at_release | vcm_error_mv | own, at most 1 mV | 5.8 | 4.0 | 7.4 | open, unmet | wakeup |
| ramp_current_avdd_first, _dvdd_first | ramp_*_ua | own, at most 2 uA | 0.018 | 0.010 | 0.574 | schematic, kit-cell sequencer | ramp |
| ramp_valid_low | valid_high_v | own, within 0.1 V | 0.00003 | 0.0033 | 0.00003 | schematic, kit-cell sequencer | ramp |
| sndr | sndr_db | at least 68 dB (74 dB stretch) | open (model) | | | | sndr |
| logic rows | | | open (sequencer bench) | | | | logic |
| flow_slack_slow | slack_slow_ns | at least 0 ns | 0.293 | | | routed sequencer, slow cells | flow |
| flow_slack_fast | slack_fast_ns | at least 0 ns | 0.123 | | | routed sequencer, fast cells | flow |
| flow_routed | route_violations | 0 | 0 | | | routed sequencer | flow |
| flow_clk_fanout | clk_fanout | own, exactly 1 | 1 | | | routed sequencer | flow |
| flow_decap_cells | decap_cells | own, 0 | 0 | | | routed sequencer | flow |

The flow rows are from `signoff sim signoff/ashdelta.toml flow --corner tt`
on this branch, not from that CI run. They sit at tt because the flow times
the sequencer at the standard cells' own slow and fast corners.

A wakeup run took 3008 s of CPU at tt, 3133 s at slow and 2843 s at fast in
that run, and the whole `.ci/run` took 59 minutes (3522 s) on eight cores,
which other simulations shared for part of the run. A second `.ci/run` on a
clean clone of commit 9f19282, alone on the machine, gave the same figures in
48 minutes (2887 s), with wakeup runs of 2327 s, 2478 s and 2250 s of CPU
against the 40-minute budget (slow over it, pending as `wakeup_cpu`). Both planted faults were caught: a bias start-up
slip by `bias_current`, and a Cs1 unit drawn with its plates exchanged by
LVS.

The wake-up at tt from the same run is shown below (extracted int1, rest
schematic, drawn by `ashdelta/plots.py` from the wakeup bench's record). The
dense bands are the kicks of each phase.

![wake-up at tt](doc/wakeup_tt.png)

The drawn first integrator (rendered from its GDS by `ashdelta/layout_png.py`)
is shown below. It is 251.5 by 155.6 um (39,141 um2 from LVS), and the whole
macro is estimated at 0.090 mm2 by `make area` from it and the netlists of the
schematic blocks.

![int1 layout](doc/int1_layout.png)

The crossings outside CI (`make crossings`) are tabled in `doc/crossings.rst`.

## 3 Use

The project needs the `signoff` command of this machine, ngspice 45 with
d_cosim, Icarus Verilog, Yosys with `read_slang`, Magic, KLayout, netgen, and
the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are listed in `requirements.txt`. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs the whole-circuit wake-up at tt, printing its figures (about 50 minutes of CPU) |
| `make logic-bench` | runs the sequencer's testbench against its reference model and its reset test in Icarus, as the logic bench does |
| `make layout` | draws the first integrator in batch Magic into `build/gds/` |
| `make extracted` | extracts the drawn cells and merges their fingers into `build/merged/` |
| `make flow` | takes the sequencer through the OpenROAD flow into `build/flow` and prints its slack, routing violations, CLK load and decap count (about 2 minutes) |
| `make area` | estimates the macro's area from the drawn cells and the netlists |
| `make crossings` | runs the block benches and the wake-up at the six crossings outside CI and writes `doc/crossings.rst` |
| `make plots` | redraws `doc/wakeup_tt.png` from the last `make` run |
| `make test` | what CI runs: the Python tests, `signoff run` on every configuration in `signoff/`, then the pending list |

PD must be held high while AVDD or DVDD ramps. While DVDD is absent the PD
level shifter keeps the analog side powered down.
