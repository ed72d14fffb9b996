.. ----------------------------------------------------------------------------
.. crossings.rst  corner crossings outside CI
.. ----------------------------------------------------------------------------

================
Corner crossings
================

1 Crossings
===========

Each block's bench and the whole-circuit wake-up are run once, outside CI, at
the crossings that the supply, temperature and process ranges allow. The wake-
up is also run at tt with two reference source impedances. The drawn first
integrator and its cells are simulated from their extraction, and every other
block from its schematic, so a verdict reads "met" where the bench holds only
extracted cells and "met on the schematic" where it holds any schematic. The
clkgen bench's rows set the temperature to -40 C and 105 C, so at each
crossing that bench runs at both in place of the crossing's own. The crossings
are listed below.

=============  ===  =======  =======  ==============  ========
crossing       MOS  AVDD, V  DVDD, V  temperature, C  passives
=============  ===  =======  =======  ==============  ========
slow_cold_3v6  ss   3.6      1.08     -40             wcs
slow_hot       ss   3        1.08     105             wcs
fast_hot_3v0   ff   3        1.08     105             bcs
slow_bcs       ss   3        1.08     -40             bcs
fast_wcs       ff   3.6      1.32     105             wcs
fs_cold_3v6    fs   3.6      1.32     -40             bcs
fast_cold_3v6  ff   3.6      1.32     -40             bcs
=============  ===  =======  =======  ==============  ========

2 Rows
======

The table below gives each row that a bench's figures are held to, with
signoff's verdict at that crossing. A row that CI judges at tt alone is judged
here as well. The runs gave 311 verdicts: 310 met, 0 missed and 1 without a
value.

==========  =============  ========================  =============  ==============================  ====================
bench       crossing       row                       figure         limit                           verdict
==========  =============  ========================  =============  ==============================  ====================
ota1        slow_cold_3v6  ota1_gain                 63.80666 dB    at least 60                     met on the schematic
ota1        slow_cold_3v6  ota1_phase_margin         83.2837 deg    at least 60                     met on the schematic
ota1        slow_hot       ota1_gain                 63.74637 dB    at least 60                     met on the schematic
ota1        slow_hot       ota1_phase_margin         86.9592 deg    at least 60                     met on the schematic
ota1        fast_hot_3v0   ota1_gain                 63.88796 dB    at least 60                     met on the schematic
ota1        fast_hot_3v0   ota1_phase_margin         83.4941 deg    at least 60                     met on the schematic
ota1        slow_bcs       ota1_gain                 63.34481 dB    at least 60                     met on the schematic
ota1        slow_bcs       ota1_phase_margin         83.1631 deg    at least 60                     met on the schematic
ota1        fast_wcs       ota1_gain                 65.06821 dB    at least 60                     met on the schematic
ota1        fast_wcs       ota1_phase_margin         83.9759 deg    at least 60                     met on the schematic
ota1        fs_cold_3v6    ota1_gain                 63.91451 dB    at least 60                     met on the schematic
ota1        fs_cold_3v6    ota1_phase_margin         81.6219 deg    at least 60                     met on the schematic
ota1        fast_cold_3v6  ota1_gain                 64.33363 dB    at least 60                     met on the schematic
ota1        fast_cold_3v6  ota1_phase_margin         81.2478 deg    at least 60                     met on the schematic
ota2        slow_cold_3v6  ota2_phase_margin         76.9321 deg    at least 45                     met on the schematic
ota2        slow_hot       ota2_phase_margin         76.6365 deg    at least 45                     met on the schematic
ota2        fast_hot_3v0   ota2_phase_margin         75.4381 deg    at least 45                     met on the schematic
ota2        slow_bcs       ota2_phase_margin         75.5166 deg    at least 45                     met on the schematic
ota2        fast_wcs       ota2_phase_margin         77.0212 deg    at least 45                     met on the schematic
ota2        fs_cold_3v6    ota2_phase_margin         75.9245 deg    at least 45                     met on the schematic
ota2        fast_cold_3v6  ota2_phase_margin         75.6809 deg    at least 45                     met on the schematic
ota2_range  slow_cold_3v6  ota2_range                1.174208 V     at least 0.9                    met on the schematic
ota2_range  slow_hot       ota2_range                0.9839205 V    at least 0.9                    met on the schematic
ota2_range  fast_hot_3v0   ota2_range                0.900807 V     at least 0.9                    met on the schematic
ota2_range  slow_bcs       ota2_range                1.113803 V     at least 0.9                    met on the schematic
ota2_range  fast_wcs       ota2_range                1.01436 V      at least 0.9                    met on the schematic
ota2_range  fs_cold_3v6    ota2_range                1.10336 V      at least 0.9                    met on the schematic
ota2_range  fast_cold_3v6  ota2_range                1.098704 V     at least 0.9                    met on the schematic
cmfb1       slow_cold_3v6  cmfb1_recovery            31.069 ns      at most 90                      met on the schematic
cmfb1       slow_hot       cmfb1_recovery            31.845 ns      at most 90                      met on the schematic
cmfb1       fast_hot_3v0   cmfb1_recovery            28.543 ns      at most 90                      met on the schematic
cmfb1       slow_bcs       cmfb1_recovery            27.87 ns       at most 90                      met on the schematic
cmfb1       fast_wcs       cmfb1_recovery            32.024 ns      at most 90                      met on the schematic
cmfb1       fs_cold_3v6    cmfb1_recovery            27.915 ns      at most 90                      met on the schematic
cmfb1       fast_cold_3v6  cmfb1_recovery            28.082 ns      at most 90                      met on the schematic
cmfb2       slow_cold_3v6  cmfb2_recovery            12.92975 ns    at most 90                      met on the schematic
cmfb2       slow_hot       cmfb2_recovery            7.783 ns       at most 90                      met on the schematic
cmfb2       fast_hot_3v0   cmfb2_recovery            7.063 ns       at most 90                      met on the schematic
cmfb2       slow_bcs       cmfb2_recovery            10.83875 ns    at most 90                      met on the schematic
cmfb2       fast_wcs       cmfb2_recovery            7.967 ns       at most 90                      met on the schematic
cmfb2       fs_cold_3v6    cmfb2_recovery            10.98675 ns    at most 90                      met on the schematic
cmfb2       fast_cold_3v6  cmfb2_recovery            11.15575 ns    at most 90                      met on the schematic
settle      slow_cold_3v6  int1_settling             34.65665 ns    at most 90                      met on the schematic
settle      slow_hot       int1_settling             34.00525 ns    at most 90                      met on the schematic
settle      fast_hot_3v0   int1_settling             22.83135 ns    at most 90                      met on the schematic
settle      slow_bcs       int1_settling             25.22515 ns    at most 90                      met on the schematic
settle      fast_wcs       int1_settling             31.22905 ns    at most 90                      met on the schematic
settle      fs_cold_3v6    int1_settling             23.91115 ns    at most 90                      met on the schematic
settle      fast_cold_3v6  int1_settling             23.54235 ns    at most 90                      met on the schematic
startup     slow_cold_3v6  bias_startup              0.287146 us    at most 5                       met on the schematic
startup     slow_cold_3v6  bias_startup_project      0.287146 us    at most 2                       met on the schematic
startup     slow_cold_3v6  bias_current              7.91203 uA     at least 5, at most 20          met on the schematic
startup     slow_hot       bias_startup              0.585902 us    at most 5                       met on the schematic
startup     slow_hot       bias_startup_project      0.585902 us    at most 2                       met on the schematic
startup     slow_hot       bias_current              11.1687 uA     at least 5, at most 20          met on the schematic
startup     fast_hot_3v0   bias_startup              0.527854 us    at most 5                       met on the schematic
startup     fast_hot_3v0   bias_startup_project      0.527854 us    at most 2                       met on the schematic
startup     fast_hot_3v0   bias_current              14.8139 uA     at least 5, at most 20          met on the schematic
startup     slow_bcs       bias_startup              0.388938 us    at most 5                       met on the schematic
startup     slow_bcs       bias_startup_project      0.388938 us    at most 2                       met on the schematic
startup     slow_bcs       bias_current              10.726 uA      at least 5, at most 20          met on the schematic
startup     fast_wcs       bias_startup              0.480288 us    at most 5                       met on the schematic
startup     fast_wcs       bias_startup_project      0.480288 us    at most 2                       met on the schematic
startup     fast_wcs       bias_current              10.6702 uA     at least 5, at most 20          met on the schematic
startup     fs_cold_3v6    bias_startup              0.299654 us    at most 5                       met on the schematic
startup     fs_cold_3v6    bias_startup_project      0.299654 us    at most 2                       met on the schematic
startup     fs_cold_3v6    bias_current              10.4531 uA     at least 5, at most 20          met on the schematic
startup     fast_cold_3v6  bias_startup              0.286747 us    at most 5                       met on the schematic
startup     fast_cold_3v6  bias_startup_project      0.286747 us    at most 2                       met on the schematic
startup     fast_cold_3v6  bias_current              10.3285 uA     at least 5, at most 20          met on the schematic
lsup        slow_cold_3v6  lsup_flips                1              at least 1                      met on the schematic
lsup        slow_cold_3v6  lsup_duty                 0.62722 ns     at most 2                       met on the schematic
lsup        slow_cold_3v6  lsup_delay                1.508802 ns    at most 10                      met on the schematic
lsup        slow_hot       lsup_flips                1              at least 1                      met on the schematic
lsup        slow_hot       lsup_duty                 0.37555 ns     at most 2                       met on the schematic
lsup        slow_hot       lsup_delay                1.396059 ns    at most 10                      met on the schematic
lsup        fast_hot_3v0   lsup_flips                1              at least 1                      met on the schematic
lsup        fast_hot_3v0   lsup_duty                 0.18288 ns     at most 2                       met on the schematic
lsup        fast_hot_3v0   lsup_delay                0.9874285 ns   at most 10                      met on the schematic
lsup        slow_bcs       lsup_flips                1              at least 1                      met on the schematic
lsup        slow_bcs       lsup_duty                 0.62722 ns     at most 2                       met on the schematic
lsup        slow_bcs       lsup_delay                1.508802 ns    at most 10                      met on the schematic
lsup        fast_wcs       lsup_flips                1              at least 1                      met on the schematic
lsup        fast_wcs       lsup_duty                 0.18288 ns     at most 2                       met on the schematic
lsup        fast_wcs       lsup_delay                0.9874285 ns   at most 10                      met on the schematic
lsup        fs_cold_3v6    lsup_flips                1              at least 1                      met on the schematic
lsup        fs_cold_3v6    lsup_duty                 0.50817 ns     at most 2                       met on the schematic
lsup        fs_cold_3v6    lsup_delay                1.257401 ns    at most 10                      met on the schematic
lsup        fast_cold_3v6  lsup_flips                1              at least 1                      met on the schematic
lsup        fast_cold_3v6  lsup_duty                 0.28811 ns     at most 2                       met on the schematic
lsup        fast_cold_3v6  lsup_delay                0.9632673 ns   at most 10                      met on the schematic
clkgen      slow_cold_3v6  clkgen_gap                2.874091 ns    at least 2                      met on the schematic
clkgen      slow_cold_3v6  clkgen_phase              91.81188 ns    at least 90                     met on the schematic
clkgen      slow_hot       clkgen_gap                3.243476 ns    at least 2                      met on the schematic
clkgen      slow_hot       clkgen_phase              91.09564 ns    at least 90                     met on the schematic
clkgen      fast_hot_3v0   clkgen_gap                2.476683 ns    at least 2                      met on the schematic
clkgen      fast_hot_3v0   clkgen_phase              92.59194 ns    at least 90                     met on the schematic
clkgen      slow_bcs       clkgen_gap                3.242406 ns    at least 2                      met on the schematic
clkgen      slow_bcs       clkgen_phase              91.09467 ns    at least 90                     met on the schematic
clkgen      fast_wcs       clkgen_gap                2.169116 ns    at least 2                      met on the schematic
clkgen      fast_wcs       clkgen_phase              93.2838 ns     at least 90                     met on the schematic
clkgen      fs_cold_3v6    clkgen_gap                2.520371 ns    at least 2                      met on the schematic
clkgen      fs_cold_3v6    clkgen_phase              92.66289 ns    at least 90                     met on the schematic
clkgen      fast_cold_3v6  clkgen_gap                2.168934 ns    at least 2                      met on the schematic
clkgen      fast_cold_3v6  clkgen_phase              93.28325 ns    at least 90                     met on the schematic
powerdown   slow_cold_3v6  powerdown_current         0.01305131 uA  at most 2                       met on the schematic
powerdown   slow_hot       powerdown_current         0.02609981 uA  at most 2                       met on the schematic
powerdown   fast_hot_3v0   powerdown_current         0.4862719 uA   at most 2                       met on the schematic
powerdown   slow_bcs       powerdown_current                                                        not measured
powerdown   fast_wcs       powerdown_current         0.5849245 uA   at most 2                       met on the schematic
powerdown   fs_cold_3v6    powerdown_current         0.01017171 uA  at most 2                       met on the schematic
powerdown   fast_cold_3v6  powerdown_current         0.01862849 uA  at most 2                       met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_rout           2.07812 kohm   at most 2.5                     met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_margin         88.9813 deg    at least 45                     met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_settle         0.727919 us    at most 1.17                    met on the schematic
vcm_buffer  slow_cold_3v6  vcm_divider_current       2.98 uA        at most 4                       met on the schematic
vcm_buffer  slow_hot       vcm_buffer_rout           2.28677 kohm   at most 2.5                     met on the schematic
vcm_buffer  slow_hot       vcm_buffer_margin         88.9593 deg    at least 45                     met on the schematic
vcm_buffer  slow_hot       vcm_buffer_settle         0.764442 us    at most 1.17                    met on the schematic
vcm_buffer  slow_hot       vcm_divider_current       2.90439 uA     at most 4                       met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_rout           1.77965 kohm   at most 2.5                     met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_margin         88.964 deg     at least 45                     met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_settle         0.614713 us    at most 1.17                    met on the schematic
vcm_buffer  fast_hot_3v0   vcm_divider_current       3.55232 uA     at most 4                       met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_rout           1.6681 kohm    at most 2.5                     met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_margin         88.9872 deg    at least 45                     met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_settle         0.45037 us     at most 1.17                    met on the schematic
vcm_buffer  slow_bcs       vcm_divider_current       3.6399 uA      at most 4                       met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_rout           2.28717 kohm   at most 2.5                     met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_margin         88.9448 deg    at least 45                     met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_settle         0.775095 us    at most 1.17                    met on the schematic
vcm_buffer  fast_wcs       vcm_divider_current       2.90826 uA     at most 4                       met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_rout           1.64962 kohm   at most 2.5                     met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_margin         89.0146 deg    at least 45                     met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_settle         0.514571 us    at most 1.17                    met on the schematic
vcm_buffer  fs_cold_3v6    vcm_divider_current       3.63677 uA     at most 4                       met on the schematic
vcm_buffer  fast_cold_3v6  vcm_buffer_rout           1.64743 kohm   at most 2.5                     met on the schematic
vcm_buffer  fast_cold_3v6  vcm_buffer_margin         89.0097 deg    at least 45                     met on the schematic
vcm_buffer  fast_cold_3v6  vcm_buffer_settle         0.514205 us    at most 1.17                    met on the schematic
vcm_buffer  fast_cold_3v6  vcm_divider_current       3.64492 uA     at most 4                       met on the schematic
wakeup      slow_cold_3v6  active_power              2.08236 mW     at most 4                       met on the schematic
wakeup      slow_cold_3v6  valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      slow_cold_3v6  valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      slow_cold_3v6  corrected_mean_tt         0.30025        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_cold_3v6  corrected_mean            0.30025        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_cold_3v6  model_agreement           -0.000381169   at least -0.01, at most 0.01    met on the schematic
wakeup      slow_cold_3v6  decision_before_feedback  3.14581 ns     at least 1                      met on the schematic
wakeup      slow_cold_3v6  sampling_order            1.13181 ns     at least 0.5                    met on the schematic
wakeup      slow_cold_3v6  int1_state_at_release     0.537158 mV    at most 10                      met on the schematic
wakeup      slow_cold_3v6  int2_state_at_release     0.705249 mV    at most 10                      met on the schematic
wakeup      slow_cold_3v6  vcm_at_release            0.273843 mV    at most 1                       met on the schematic
wakeup      slow_cold_3v6  reference_current         6.51387 uA     at most 15                      met on the schematic
wakeup      slow_cold_3v6  corrected_mean_typical    0.30025        at least 0.298, at most 0.302   met on the schematic
wakeup      slow_cold_3v6  model_error               -0.000381169   at least -0.003, at most 0.003  met on the schematic
wakeup      slow_cold_3v6  valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      slow_cold_3v6  int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      slow_cold_3v6  int2_reset_cycles         6              at most 6                       met on the schematic
wakeup      slow_cold_3v6  time_points               39359          at most 40000                   met on the schematic
wakeup      slow_cold_3v6  phase_width               93.0288 ns     at least 90                     met on the schematic
wakeup      slow_hot       active_power              2.31764 mW     at most 4                       met on the schematic
wakeup      slow_hot       valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      slow_hot       valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      slow_hot       corrected_mean_tt         0.30014        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_hot       corrected_mean            0.30014        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_hot       model_agreement           -0.000278914   at least -0.01, at most 0.01    met on the schematic
wakeup      slow_hot       decision_before_feedback  4.75552 ns     at least 1                      met on the schematic
wakeup      slow_hot       sampling_order            1.66258 ns     at least 0.5                    met on the schematic
wakeup      slow_hot       int1_state_at_release     1.5819 mV      at most 10                      met on the schematic
wakeup      slow_hot       int2_state_at_release     1.63801 mV     at most 10                      met on the schematic
wakeup      slow_hot       vcm_at_release            0.196159 mV    at most 1                       met on the schematic
wakeup      slow_hot       reference_current         6.42445 uA     at most 15                      met on the schematic
wakeup      slow_hot       corrected_mean_typical    0.30014        at least 0.298, at most 0.302   met on the schematic
wakeup      slow_hot       model_error               -0.000278914   at least -0.003, at most 0.003  met on the schematic
wakeup      slow_hot       valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      slow_hot       int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      slow_hot       int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      slow_hot       time_points               35486          at most 40000                   met on the schematic
wakeup      slow_hot       phase_width               91.4485 ns     at least 90                     met on the schematic
wakeup      fast_hot_3v0   active_power              3.03953 mW     at most 4                       met on the schematic
wakeup      fast_hot_3v0   valid_time                2.23534 us     at most 20                      met on the schematic
wakeup      fast_hot_3v0   valid_time_stretch        2.23534 us     at most 10                      met on the schematic
wakeup      fast_hot_3v0   corrected_mean_tt         0.300238       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_hot_3v0   corrected_mean            0.300238       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_hot_3v0   model_agreement           -0.000377454   at least -0.01, at most 0.01    met on the schematic
wakeup      fast_hot_3v0   decision_before_feedback  3.80438 ns     at least 1                      met on the schematic
wakeup      fast_hot_3v0   sampling_order            1.31736 ns     at least 0.5                    met on the schematic
wakeup      fast_hot_3v0   int1_state_at_release     0.346396 mV    at most 10                      met on the schematic
wakeup      fast_hot_3v0   int2_state_at_release     3.51011 mV     at most 10                      met on the schematic
wakeup      fast_hot_3v0   vcm_at_release            0.0495564 mV   at most 1                       met on the schematic
wakeup      fast_hot_3v0   reference_current         6.5198 uA      at most 15                      met on the schematic
wakeup      fast_hot_3v0   corrected_mean_typical    0.300238       at least 0.298, at most 0.302   met on the schematic
wakeup      fast_hot_3v0   model_error               -0.000377454   at least -0.003, at most 0.003  met on the schematic
wakeup      fast_hot_3v0   valid_time_project        2.23534 us     at most 3                       met on the schematic
wakeup      fast_hot_3v0   int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      fast_hot_3v0   int2_reset_cycles         4              at most 6                       met on the schematic
wakeup      fast_hot_3v0   time_points               35676          at most 40000                   met on the schematic
wakeup      fast_hot_3v0   phase_width               92.758 ns      at least 90                     met on the schematic
wakeup      slow_bcs       active_power              2.23079 mW     at most 4                       met on the schematic
wakeup      slow_bcs       valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      slow_bcs       valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      slow_bcs       corrected_mean_tt         0.300309       at least 0.28, at most 0.32     met on the schematic
wakeup      slow_bcs       corrected_mean            0.300309       at least 0.28, at most 0.32     met on the schematic
wakeup      slow_bcs       model_agreement           -0.000448494   at least -0.01, at most 0.01    met on the schematic
wakeup      slow_bcs       decision_before_feedback  3.56642 ns     at least 1                      met on the schematic
wakeup      slow_bcs       sampling_order            1.24963 ns     at least 0.5                    met on the schematic
wakeup      slow_bcs       int1_state_at_release     0.889763 mV    at most 10                      met on the schematic
wakeup      slow_bcs       int2_state_at_release     1.80915 mV     at most 10                      met on the schematic
wakeup      slow_bcs       vcm_at_release            0.0258684 mV   at most 1                       met on the schematic
wakeup      slow_bcs       reference_current         6.62019 uA     at most 15                      met on the schematic
wakeup      slow_bcs       corrected_mean_typical    0.300309       at least 0.298, at most 0.302   met on the schematic
wakeup      slow_bcs       model_error               -0.000448494   at least -0.003, at most 0.003  met on the schematic
wakeup      slow_bcs       valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      slow_bcs       int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      slow_bcs       int2_reset_cycles         6              at most 6                       met on the schematic
wakeup      slow_bcs       time_points               37441          at most 40000                   met on the schematic
wakeup      slow_bcs       phase_width               92.6565 ns     at least 90                     met on the schematic
wakeup      fast_wcs       active_power              2.74588 mW     at most 4                       met on the schematic
wakeup      fast_wcs       valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      fast_wcs       valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      fast_wcs       corrected_mean_tt         0.300255       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_wcs       corrected_mean            0.300255       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_wcs       model_agreement           -0.000376385   at least -0.01, at most 0.01    met on the schematic
wakeup      fast_wcs       decision_before_feedback  3.2502 ns      at least 1                      met on the schematic
wakeup      fast_wcs       sampling_order            1.14684 ns     at least 0.5                    met on the schematic
wakeup      fast_wcs       int1_state_at_release     0.181141 mV    at most 10                      met on the schematic
wakeup      fast_wcs       int2_state_at_release     3.46939 mV     at most 10                      met on the schematic
wakeup      fast_wcs       vcm_at_release            0.403155 mV    at most 1                       met on the schematic
wakeup      fast_wcs       reference_current         6.42264 uA     at most 15                      met on the schematic
wakeup      fast_wcs       corrected_mean_typical    0.300255       at least 0.298, at most 0.302   met on the schematic
wakeup      fast_wcs       model_error               -0.000376385   at least -0.003, at most 0.003  met on the schematic
wakeup      fast_wcs       valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      fast_wcs       int1_reset_cycles         5              at most 6                       met on the schematic
wakeup      fast_wcs       int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      fast_wcs       time_points               37610          at most 40000                   met on the schematic
wakeup      fast_wcs       phase_width               93.5322 ns     at least 90                     met on the schematic
wakeup      fs_cold_3v6    active_power              2.68079 mW     at most 4                       met on the schematic
wakeup      fs_cold_3v6    valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      fs_cold_3v6    valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      fs_cold_3v6    corrected_mean_tt         0.300354       at least 0.28, at most 0.32     met on the schematic
wakeup      fs_cold_3v6    corrected_mean            0.300354       at least 0.28, at most 0.32     met on the schematic
wakeup      fs_cold_3v6    model_agreement           -0.000485841   at least -0.01, at most 0.01    met on the schematic
wakeup      fs_cold_3v6    decision_before_feedback  2.76095 ns     at least 1                      met on the schematic
wakeup      fs_cold_3v6    sampling_order            0.98938 ns     at least 0.5                    met on the schematic
wakeup      fs_cold_3v6    int1_state_at_release     1.92588 mV     at most 10                      met on the schematic
wakeup      fs_cold_3v6    int2_state_at_release     0.27232 mV     at most 10                      met on the schematic
wakeup      fs_cold_3v6    vcm_at_release            0.0793515 mV   at most 1                       met on the schematic
wakeup      fs_cold_3v6    reference_current         6.61043 uA     at most 15                      met on the schematic
wakeup      fs_cold_3v6    corrected_mean_typical    0.300354       at least 0.298, at most 0.302   met on the schematic
wakeup      fs_cold_3v6    model_error               -0.000485841   at least -0.003, at most 0.003  met on the schematic
wakeup      fs_cold_3v6    valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      fs_cold_3v6    int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      fs_cold_3v6    int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      fs_cold_3v6    time_points               39213          at most 40000                   met on the schematic
wakeup      fs_cold_3v6    phase_width               94.0446 ns     at least 90                     met on the schematic
wakeup      fast_cold_3v6  active_power              2.66741 mW     at most 4                       met on the schematic
wakeup      fast_cold_3v6  valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      fast_cold_3v6  valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      fast_cold_3v6  corrected_mean_tt         0.300419       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_cold_3v6  corrected_mean            0.300419       at least 0.28, at most 0.32     met on the schematic
wakeup      fast_cold_3v6  model_agreement           -0.000544775   at least -0.01, at most 0.01    met on the schematic
wakeup      fast_cold_3v6  decision_before_feedback  2.43057 ns     at least 1                      met on the schematic
wakeup      fast_cold_3v6  sampling_order            0.862463 ns    at least 0.5                    met on the schematic
wakeup      fast_cold_3v6  int1_state_at_release     0.558246 mV    at most 10                      met on the schematic
wakeup      fast_cold_3v6  int2_state_at_release     1.24057 mV     at most 10                      met on the schematic
wakeup      fast_cold_3v6  vcm_at_release            0.0643584 mV   at most 1                       met on the schematic
wakeup      fast_cold_3v6  reference_current         6.62481 uA     at most 15                      met on the schematic
wakeup      fast_cold_3v6  corrected_mean_typical    0.300419       at least 0.298, at most 0.302   met on the schematic
wakeup      fast_cold_3v6  model_error               -0.000544775   at least -0.003, at most 0.003  met on the schematic
wakeup      fast_cold_3v6  valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      fast_cold_3v6  int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      fast_cold_3v6  int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      fast_cold_3v6  time_points               39837          at most 40000                   met on the schematic
wakeup      fast_cold_3v6  phase_width               94.5668 ns     at least 90                     met on the schematic
wakeup      tt             active_power              2.42204 mW     at most 4                       met on the schematic
wakeup      tt             valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      tt             valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      tt             corrected_mean_tt         0.30024        at least 0.28, at most 0.32     met on the schematic
wakeup      tt             corrected_mean            0.30024        at least 0.28, at most 0.32     met on the schematic
wakeup      tt             model_agreement           -0.000366709   at least -0.01, at most 0.01    met on the schematic
wakeup      tt             decision_before_feedback  3.306 ns       at least 1                      met on the schematic
wakeup      tt             sampling_order            1.16539 ns     at least 0.5                    met on the schematic
wakeup      tt             int1_state_at_release     0.260286 mV    at most 10                      met on the schematic
wakeup      tt             int2_state_at_release     2.08629 mV     at most 10                      met on the schematic
wakeup      tt             vcm_at_release            0.185977 mV    at most 1                       met on the schematic
wakeup      tt             reference_current         6.50349 uA     at most 15                      met on the schematic
wakeup      tt             corrected_mean_typical    0.30024        at least 0.298, at most 0.302   met on the schematic
wakeup      tt             model_error               -0.000366709   at least -0.003, at most 0.003  met on the schematic
wakeup      tt             valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      tt             int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      tt             int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      tt             time_points               37483          at most 40000                   met on the schematic
wakeup      tt             phase_width               93.3867 ns     at least 90                     met on the schematic
wakeup      tt_ref_1k      active_power              2.422 mW       at most 4                       met on the schematic
wakeup      tt_ref_1k      valid_time                2.23535 us     at most 20                      met on the schematic
wakeup      tt_ref_1k      valid_time_stretch        2.23535 us     at most 10                      met on the schematic
wakeup      tt_ref_1k      corrected_mean_tt         0.301476       at least 0.28, at most 0.32     met on the schematic
wakeup      tt_ref_1k      corrected_mean            0.301476       at least 0.28, at most 0.32     met on the schematic
wakeup      tt_ref_1k      model_agreement           -0.00160292    at least -0.01, at most 0.01    met on the schematic
wakeup      tt_ref_1k      decision_before_feedback  3.30813 ns     at least 1                      met on the schematic
wakeup      tt_ref_1k      sampling_order            1.16544 ns     at least 0.5                    met on the schematic
wakeup      tt_ref_1k      int1_state_at_release     0.0129583 mV   at most 10                      met on the schematic
wakeup      tt_ref_1k      int2_state_at_release     2.32209 mV     at most 10                      met on the schematic
wakeup      tt_ref_1k      vcm_at_release            0.195418 mV    at most 1                       met on the schematic
wakeup      tt_ref_1k      reference_current         6.47068 uA     at most 15                      met on the schematic
wakeup      tt_ref_1k      corrected_mean_typical    0.301476       at least 0.298, at most 0.302   met on the schematic
wakeup      tt_ref_1k      model_error               -0.00160292    at least -0.003, at most 0.003  met on the schematic
wakeup      tt_ref_1k      valid_time_project        2.23535 us     at most 3                       met on the schematic
wakeup      tt_ref_1k      int1_reset_cycles         6              at most 6                       met on the schematic
wakeup      tt_ref_1k      int2_reset_cycles         5              at most 6                       met on the schematic
wakeup      tt_ref_1k      time_points               37489          at most 40000                   met on the schematic
wakeup      tt_ref_1k      phase_width               93.3886 ns     at least 90                     met on the schematic
==========  =============  ========================  =============  ==============================  ====================

3 Other figures
===============

Every figure with a unit that the same runs print is listed below, including
those held to a row.

==========  =============  ==========================================================================================================================================================================================================================================================================================================================================================================================
bench       crossing       figures
==========  =============  ==========================================================================================================================================================================================================================================================================================================================================================================================
ota1        slow_cold_3v6  gain_db 63.807, gm_us 630.57, idd_ua 313.8, pm_phi1_deg 84.544, pm_phi2_deg 95.162, pm_reset_deg 83.284, pm_deg 83.284, ugf_mhz 62.77, ugf_phi1_mhz 90.751, ugf_reset_mhz 92.281
ota1        slow_hot       gain_db 63.746, gm_us 615.29, idd_ua 440.08, pm_phi1_deg 88.893, pm_phi2_deg 101.23, pm_reset_deg 86.959, pm_deg 86.959, ugf_mhz 63.69, ugf_phi1_mhz 89.466, ugf_reset_mhz 88.888
ota1        fast_hot_3v0   gain_db 63.888, gm_us 764.71, idd_ua 585.68, pm_phi1_deg 85.633, pm_phi2_deg 97.601, pm_reset_deg 83.494, pm_deg 83.494, ugf_mhz 86.545, ugf_phi1_mhz 122.21, ugf_reset_mhz 122.11
ota1        slow_bcs       gain_db 63.345, gm_us 753.82, idd_ua 422.42, pm_phi1_deg 85.152, pm_phi2_deg 97.631, pm_reset_deg 83.163, pm_deg 83.163, ugf_mhz 83.509, ugf_phi1_mhz 120.9, ugf_reset_mhz 121.63
ota1        fast_wcs       gain_db 65.068, gm_us 628.33, idd_ua 424.25, pm_phi1_deg 85.418, pm_phi2_deg 95.553, pm_reset_deg 83.976, pm_deg 83.976, ugf_mhz 62.355, ugf_phi1_mhz 89.566, ugf_reset_mhz 90.476
ota1        fs_cold_3v6    gain_db 63.915, gm_us 754.99, idd_ua 414.65, pm_phi1_deg 83.107, pm_phi2_deg 93.645, pm_reset_deg 81.622, pm_deg 81.622, ugf_mhz 83.973, ugf_phi1_mhz 120.77, ugf_reset_mhz 122.97
ota1        fast_cold_3v6  gain_db 64.334, gm_us 777.41, idd_ua 410.89, pm_phi1_deg 82.678, pm_phi2_deg 92.334, pm_reset_deg 81.248, pm_deg 81.248, ugf_mhz 85.135, ugf_phi1_mhz 123.14, ugf_reset_mhz 125.14
ota2        slow_cold_3v6  gain_db 66.57, gm_us 241.41, idd_ua 119.36, pm_phi1_deg 78.421, pm_phi2_deg 97.84, pm_reset_deg 76.932, pm_deg 76.932, ugf_mhz 14.912, ugf_phi1_mhz 89.49, ugf_reset_mhz 94.297
ota2        slow_hot       gain_db 66.431, gm_us 232.19, idd_ua 166.83, pm_phi1_deg 78.981, pm_phi2_deg 99.254, pm_reset_deg 76.636, pm_deg 76.636, ugf_mhz 14.289, ugf_phi1_mhz 85.815, ugf_reset_mhz 88.984
ota2        fast_hot_3v0   gain_db 66.392, gm_us 289.75, idd_ua 221.88, pm_phi1_deg 78.25, pm_phi2_deg 97.31, pm_reset_deg 75.438, pm_deg 75.438, ugf_mhz 19.226, ugf_phi1_mhz 107.89, ugf_reset_mhz 115.82
ota2        slow_bcs       gain_db 66.051, gm_us 289.65, idd_ua 160.47, pm_phi1_deg 77.856, pm_phi2_deg 101.34, pm_reset_deg 75.517, pm_deg 75.517, ugf_mhz 18.763, ugf_phi1_mhz 110.07, ugf_reset_mhz 116.94
ota2        fast_wcs       gain_db 67.158, gm_us 236.28, idd_ua 160.9, pm_phi1_deg 78.636, pm_phi2_deg 95.552, pm_reset_deg 77.021, pm_deg 77.021, ugf_mhz 14.694, ugf_phi1_mhz 87.708, ugf_reset_mhz 90.937
ota2        fs_cold_3v6    gain_db 66.279, gm_us 289.8, idd_ua 157.64, pm_phi1_deg 77.689, pm_phi2_deg 96.883, pm_reset_deg 75.924, pm_deg 75.924, ugf_mhz 19.34, ugf_phi1_mhz 110.73, ugf_reset_mhz 118.14
ota2        fast_cold_3v6  gain_db 66.595, gm_us 297.88, idd_ua 156.24, pm_phi1_deg 77.343, pm_phi2_deg 96, pm_reset_deg 75.681, pm_deg 75.681, ugf_mhz 19.617, ugf_phi1_mhz 113.18, ugf_reset_mhz 120.1
ota2_range  slow_cold_3v6  range_v 1.1742, range_pos_v 1.1762, range_neg_v 1.1742
ota2_range  slow_hot       range_v 0.98392, range_pos_v 0.98449, range_neg_v 0.98392
ota2_range  fast_hot_3v0   range_v 0.90081, range_pos_v 0.96966, range_neg_v 0.90081
ota2_range  slow_bcs       range_v 1.1138, range_pos_v 1.1146, range_neg_v 1.1138
ota2_range  fast_wcs       range_v 1.0144, range_pos_v 1.0159, range_neg_v 1.0144
ota2_range  fs_cold_3v6    range_v 1.1034, range_pos_v 1.1779, range_neg_v 1.1034
ota2_range  fast_cold_3v6  range_v 1.0987, range_pos_v 1.1731, range_neg_v 1.0987
cmfb1       slow_cold_3v6  recover_phi1_ns 31.069, recover_phi2_ns 9.7758, recover_ns 31.069, left_mv 0.008399, ref_phi1_v 1.5553, ref_phi2_v 1.486, kick_mv 98.707
cmfb1       slow_hot       recover_phi1_ns 31.845, recover_phi2_ns 10.331, recover_ns 31.845, left_mv 0.0044431, ref_phi1_v 1.5293, ref_phi2_v 1.4852, kick_mv 108.85
cmfb1       fast_hot_3v0   recover_phi1_ns 28.543, recover_phi2_ns 8.7188, recover_ns 28.543, left_mv 0.0069684, ref_phi1_v 1.5471, ref_phi2_v 1.4846, kick_mv 108.52
cmfb1       slow_bcs       recover_phi1_ns 27.87, recover_phi2_ns 8.7037, recover_ns 27.87, left_mv 0.0054108, ref_phi1_v 1.5394, ref_phi2_v 1.4861, kick_mv 107.76
cmfb1       fast_wcs       recover_phi1_ns 32.024, recover_phi2_ns 10.801, recover_ns 32.024, left_mv 0.018839, ref_phi1_v 1.564, ref_phi2_v 1.4849, kick_mv 100.94
cmfb1       fs_cold_3v6    recover_phi1_ns 27.915, recover_phi2_ns 8.7447, recover_ns 27.915, left_mv 0.021185, ref_phi1_v 1.5785, ref_phi2_v 1.4843, kick_mv 104.01
cmfb1       fast_cold_3v6  recover_phi1_ns 28.082, recover_phi2_ns 8.7007, recover_ns 28.082, left_mv 0.007737, ref_phi1_v 1.5807, ref_phi2_v 1.4849, kick_mv 103.54
cmfb2       slow_cold_3v6  recover_phi1_ns 7.401, recover_phi2_ns 12.93, recover_ns 12.93, left_mv 0.023404, ref_phi1_v 1.5575, ref_phi2_v 1.4887, kick_mv 143.46
cmfb2       slow_hot       recover_phi1_ns 7.783, recover_phi2_ns 7.6327, recover_ns 7.783, left_mv 0.00035619, ref_phi1_v 1.5345, ref_phi2_v 1.4872, kick_mv 143.06
cmfb2       fast_hot_3v0   recover_phi1_ns 7.063, recover_phi2_ns 6.2447, recover_ns 7.063, left_mv 0.0020034, ref_phi1_v 1.5518, ref_phi2_v 1.4847, kick_mv 142.25
cmfb2       slow_bcs       recover_phi1_ns 6.641, recover_phi2_ns 10.839, recover_ns 10.839, left_mv 0.017708, ref_phi1_v 1.5437, ref_phi2_v 1.4881, kick_mv 139.97
cmfb2       fast_wcs       recover_phi1_ns 7.967, recover_phi2_ns 7.8518, recover_ns 7.967, left_mv 0.0010197, ref_phi1_v 1.5651, ref_phi2_v 1.4852, kick_mv 146.02
cmfb2       fs_cold_3v6    recover_phi1_ns 6.75, recover_phi2_ns 10.987, recover_ns 10.987, left_mv 0.00016961, ref_phi1_v 1.5807, ref_phi2_v 1.4865, kick_mv 142.32
cmfb2       fast_cold_3v6  recover_phi1_ns 6.775, recover_phi2_ns 11.156, recover_ns 11.156, left_mv 0.0014379, ref_phi1_v 1.5823, ref_phi2_v 1.4861, kick_mv 142.95
settle      slow_cold_3v6  settle_ns 34.657, step_v 0.80343, ref_v 0.79903
settle      slow_hot       settle_ns 34.005, step_v 0.80347, ref_v 0.79911
settle      fast_hot_3v0   settle_ns 22.831, step_v 0.80447, ref_v 0.79902
settle      slow_bcs       settle_ns 25.225, step_v 0.80437, ref_v 0.79903
settle      fast_wcs       settle_ns 31.229, step_v 0.80367, ref_v 0.79917
settle      fs_cold_3v6    settle_ns 23.911, step_v 0.80448, ref_v 0.79902
settle      fast_cold_3v6  settle_ns 23.542, step_v 0.80461, ref_v 0.79909
startup     slow_cold_3v6  start_us 0.28715, start_pd_us 0.28179, start_ramp_us 0.28715, ib_ua 7.912, vcm_v 1.5011, ipd_na 0.0085423, iq_ua 69.618
startup     slow_hot       start_us 0.5859, start_pd_us 0.58514, start_ramp_us 0.5859, ib_ua 11.169, vcm_v 1.4958, ipd_na 0.47557, iq_ua 97.159
startup     fast_hot_3v0   start_us 0.52785, start_pd_us 0.52785, start_ramp_us 0.52539, ib_ua 14.814, vcm_v 1.4973, ipd_na 0.7504, iq_ua 128.63
startup     slow_bcs       start_us 0.38894, start_pd_us 0.38894, start_ramp_us 0.38733, ib_ua 10.726, vcm_v 1.4957, ipd_na 0.0074001, iq_ua 94.076
startup     fast_wcs       start_us 0.48029, start_pd_us 0.48029, start_ramp_us 0.48025, ib_ua 10.67, vcm_v 1.503, ipd_na 0.91982, iq_ua 92.871
startup     fs_cold_3v6    start_us 0.29965, start_pd_us 0.29877, start_ramp_us 0.29965, ib_ua 10.453, vcm_v 1.5003, ipd_na 0.0089017, iq_ua 91.663
startup     fast_cold_3v6  start_us 0.28675, start_pd_us 0.28273, start_ramp_us 0.28675, ib_ua 10.329, vcm_v 1.5029, ipd_na 0.024303, iq_ua 90.638
lsup        slow_cold_3v6  dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.4979, duty_ns 0.49491, lspd_ua 0.00020266; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.5088, duty_ns 0.62722, lspd_ua 0.00023656; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.96378, duty_ns 0.07408, lspd_ua 0.00020266; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95181, duty_ns 0.19754, lspd_ua 0.00023656
lsup        slow_hot       dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.3961, duty_ns 0.27594, lspd_ua 0.00048464; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.3896, duty_ns 0.37555, lspd_ua 0.00058835; dvdd=1.32 vdd=3.0: flips 1, delay_ns 1.0244, duty_ns 0.01388, lspd_ua 0.00048465; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.99785, duty_ns 0.11865, lspd_ua 0.00058835
lsup        fast_hot_3v0   dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.98743, duty_ns 0.12565, lspd_ua 0.0018645; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.97319, duty_ns 0.18288, lspd_ua 0.002347; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.78769, duty_ns 0.01301, lspd_ua 0.0018645; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.76361, duty_ns 0.07527, lspd_ua 0.002347
lsup        slow_bcs       dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.4979, duty_ns 0.49491, lspd_ua 0.00020267; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.5088, duty_ns 0.62722, lspd_ua 0.00023657; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.96378, duty_ns 0.07408, lspd_ua 0.00020267; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95181, duty_ns 0.19754, lspd_ua 0.00023657
lsup        fast_wcs       dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.98743, duty_ns 0.12565, lspd_ua 0.0018645; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.97319, duty_ns 0.18288, lspd_ua 0.002347; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.78769, duty_ns 0.01301, lspd_ua 0.0018645; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.76361, duty_ns 0.07527, lspd_ua 0.002347
lsup        fs_cold_3v6    dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.2536, duty_ns 0.4006, lspd_ua 0.00046694; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.2574, duty_ns 0.50817, lspd_ua 0.00065874; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.86113, duty_ns 0.10495, lspd_ua 0.00046693; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.84841, duty_ns 0.20788, lspd_ua 0.00065874
lsup        fast_cold_3v6  dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.96327, duty_ns 0.22823, lspd_ua 0.00029585; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.95972, duty_ns 0.28811, lspd_ua 0.00039166; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.7266, duty_ns 0.08786, lspd_ua 0.00029585; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.71365, duty_ns 0.15041, lspd_ua 0.00039167
comparator  slow_cold_3v6  resolve_ns 0.86584, hyst_mv 0.20288, offset_mv -0.10001, idd_ua 37.535
comparator  slow_hot       resolve_ns 1.5492, hyst_mv 0.20443, offset_mv -0.099992, idd_ua 50.546
comparator  fast_hot_3v0   resolve_ns 1.2604, hyst_mv 0.20382, offset_mv -0.099979, idd_ua 67.081
comparator  slow_bcs       resolve_ns 1.0449, hyst_mv 0.20328, offset_mv -0.10001, idd_ua 49.191
comparator  fast_wcs       resolve_ns 1.0178, hyst_mv 0.20323, offset_mv -0.10001, idd_ua 49.767
comparator  fs_cold_3v6    resolve_ns 0.74326, hyst_mv 0.20264, offset_mv -0.1, idd_ua 49.248
comparator  fast_cold_3v6  resolve_ns 0.68416, hyst_mv 0.20252, offset_mv -0.1, idd_ua 49.12
clkgen      slow_cold_3v6  temp=-40: gap_ns 2.8741, phase_ns 92.764, delay_d_ns 1.4797, delay_d2_ns 1.4886, skew_ns -0.14708, first_phase_ns 93.83, stopped 1, sel_rise_ns 0.64936, sel_fall_ns 0.851, sel_overlap 0; temp=105: gap_ns 3.6718, phase_ns 91.812, delay_d_ns 1.9102, delay_d2_ns 1.921, skew_ns -0.17134, first_phase_ns 92.322, stopped 1, sel_rise_ns 0.85357, sel_fall_ns 1.0519, sel_overlap 0
clkgen      slow_hot       temp=-40: gap_ns 3.2435, phase_ns 92.355, delay_d_ns 1.6618, delay_d2_ns 1.6711, skew_ns -0.13242, first_phase_ns 93.136, stopped 1, sel_rise_ns 0.75045, sel_fall_ns 0.93841, sel_overlap 0; temp=105: gap_ns 4.2237, phase_ns 91.096, delay_d_ns 2.1917, delay_d2_ns 2.2037, skew_ns -0.16898, first_phase_ns 91.374, stopped 1, sel_rise_ns 1.0003, sel_fall_ns 1.1919, sel_overlap 0
clkgen      fast_hot_3v0   temp=-40: gap_ns 2.4767, phase_ns 93.76, delay_d_ns 1.2768, delay_d2_ns 1.2845, skew_ns -0.12249, first_phase_ns 94.036, stopped 1, sel_rise_ns 0.55525, sel_fall_ns 0.72214, sel_overlap 0; temp=105: gap_ns 3.318, phase_ns 92.592, delay_d_ns 1.7322, delay_d2_ns 1.7418, skew_ns -0.15803, first_phase_ns 92.609, stopped 1, sel_rise_ns 0.76229, sel_fall_ns 0.94071, sel_overlap 0
clkgen      slow_bcs       temp=-40: gap_ns 3.2424, phase_ns 92.356, delay_d_ns 1.6619, delay_d2_ns 1.6711, skew_ns -0.13238, first_phase_ns 93.136, stopped 1, sel_rise_ns 0.7506, sel_fall_ns 0.93825, sel_overlap 0; temp=105: gap_ns 4.224, phase_ns 91.095, delay_d_ns 2.1919, delay_d2_ns 2.203, skew_ns -0.16916, first_phase_ns 91.374, stopped 1, sel_rise_ns 1.0003, sel_fall_ns 1.1919, sel_overlap 0
clkgen      fast_wcs       temp=-40: gap_ns 2.1691, phase_ns 94.291, delay_d_ns 1.1243, delay_d2_ns 1.1316, skew_ns -0.13864, first_phase_ns 94.427, stopped 1, sel_rise_ns 0.47566, sel_fall_ns 0.65276, sel_overlap 0; temp=105: gap_ns 2.8476, phase_ns 93.284, delay_d_ns 1.4896, delay_d2_ns 1.4989, skew_ns -0.16508, first_phase_ns 93.284, stopped 1, sel_rise_ns 0.64286, sel_fall_ns 0.82553, sel_overlap 0
clkgen      fs_cold_3v6    temp=-40: gap_ns 2.5204, phase_ns 93.713, delay_d_ns 1.293, delay_d2_ns 1.3004, skew_ns -0.10977, first_phase_ns 93.963, stopped 1, sel_rise_ns 0.56184, sel_fall_ns 0.73506, sel_overlap 0; temp=105: gap_ns 3.2695, phase_ns 92.663, delay_d_ns 1.6955, delay_d2_ns 1.7047, skew_ns -0.13155, first_phase_ns 92.709, stopped 1, sel_rise_ns 0.74961, sel_fall_ns 0.92515, sel_overlap 0
clkgen      fast_cold_3v6  temp=-40: gap_ns 2.1689, phase_ns 94.291, delay_d_ns 1.1243, delay_d2_ns 1.1316, skew_ns -0.13866, first_phase_ns 94.427, stopped 1, sel_rise_ns 0.47568, sel_fall_ns 0.65276, sel_overlap 0; temp=105: gap_ns 2.8475, phase_ns 93.283, delay_d_ns 1.4897, delay_d2_ns 1.499, skew_ns -0.16511, first_phase_ns 93.285, stopped 1, sel_rise_ns 0.64285, sel_fall_ns 0.82547, sel_overlap 0
powerdown   slow_cold_3v6  valid_v 4.5695e-08, ipd_ua 0.013051, avdd_ua 0.011881, dvdd_ua 0.0010472, ref_ua 0.00011422, pins_ua 9.0569e-06
powerdown   slow_hot       valid_v 2.9767e-07, ipd_ua 0.0261, avdd_ua 0.013829, dvdd_ua 0.011503, ref_ua 0.00075342, pins_ua 1.4763e-05
powerdown   fast_hot_3v0   valid_v 9.6266e-06, ipd_ua 0.48627, avdd_ua 0.03715, dvdd_ua 0.44901, ref_ua 8.1006e-05, pins_ua 2.7233e-05
powerdown   fast_wcs       valid_v 9.313e-06, ipd_ua 0.58492, avdd_ua 0.04287, dvdd_ua 0.54076, ref_ua 0.0012381, pins_ua 5.5459e-05
powerdown   fs_cold_3v6    valid_v 8.0854e-08, ipd_ua 0.010172, avdd_ua 0.0057127, dvdd_ua 0.0044015, ref_ua 5.1505e-05, pins_ua 6.0054e-06
powerdown   fast_cold_3v6  valid_v 1.7933e-07, ipd_ua 0.018628, avdd_ua 0.0067385, dvdd_ua 0.011834, ref_ua 5.1407e-05, pins_ua 4.9998e-06
vcm_buffer  slow_cold_3v6  iref_ua 2.98, iq_ua 69.619, vcm_v 1.5011, divider_v 1.4925, rout_kohm 2.0781, margin_deg 88.981, margin_phi1_deg 88.981, margin_phi2_deg 89.009, ugf_mhz 5.8433, loop_gain_db 41.044, probe_deg 59.651, probe_known_deg 59.651, kick_mv 2.798, settle_us 0.72792, vcm_pd_v 0.7, ipd_na 0.22085
vcm_buffer  slow_hot       iref_ua 2.9044, iq_ua 97.16, vcm_v 1.4958, divider_v 1.492, rout_kohm 2.2868, margin_deg 88.959, margin_phi1_deg 88.973, margin_phi2_deg 88.959, ugf_mhz 5.3389, loop_gain_db 40.796, probe_deg 59.651, probe_known_deg 59.651, kick_mv 3.809, settle_us 0.76444, vcm_pd_v 0.7, ipd_na 0.24277
vcm_buffer  fast_hot_3v0   iref_ua 3.5523, iq_ua 128.63, vcm_v 1.4973, divider_v 1.4928, rout_kohm 1.7796, margin_deg 88.964, margin_phi1_deg 89.034, margin_phi2_deg 88.964, ugf_mhz 8.1179, loop_gain_db 40.277, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.727, settle_us 0.61471, vcm_pd_v 0.7, ipd_na 0.46366
vcm_buffer  slow_bcs       iref_ua 3.6399, iq_ua 94.076, vcm_v 1.4957, divider_v 1.4923, rout_kohm 1.6681, margin_deg 88.987, margin_phi1_deg 89.054, margin_phi2_deg 88.987, ugf_mhz 8.6256, loop_gain_db 40.71, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.457, settle_us 0.45037, vcm_pd_v 0.7, ipd_na 0.36338
vcm_buffer  fast_wcs       iref_ua 2.9083, iq_ua 92.872, vcm_v 1.503, divider_v 1.4931, rout_kohm 2.2872, margin_deg 88.945, margin_phi1_deg 88.945, margin_phi2_deg 88.974, ugf_mhz 5.3402, loop_gain_db 40.692, probe_deg 59.651, probe_known_deg 59.651, kick_mv 3.662, settle_us 0.77509, vcm_pd_v 0.7, ipd_na 0.58867
vcm_buffer  fs_cold_3v6    iref_ua 3.6368, iq_ua 91.663, vcm_v 1.5003, divider_v 1.4916, rout_kohm 1.6496, margin_deg 89.015, margin_phi1_deg 89.05, margin_phi2_deg 89.015, ugf_mhz 8.7068, loop_gain_db 40.616, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.372, settle_us 0.51457, vcm_pd_v 0.7, ipd_na 0.22105
vcm_buffer  fast_cold_3v6  iref_ua 3.6449, iq_ua 90.639, vcm_v 1.5029, divider_v 1.4934, rout_kohm 1.6474, margin_deg 89.01, margin_phi1_deg 89.041, margin_phi2_deg 89.01, ugf_mhz 8.7246, loop_gain_db 40.559, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.379, settle_us 0.51421, vcm_pd_v 0.7, ipd_na 0.23327
wakeup      slow_cold_3v6  valid_us 2.2353, cmean 0.30025, active_mw 2.0824, iref_ua 6.5139, min_phase_ns 93.029, q_after_phi2d_ns 3.1458, phi1d_after_phi1_ns 1.1318, y1_cm_error_mv 0.53716, y2_cm_error_mv 0.70525, vcm_error_mv 0.27384, y1_cm_spread_mv 3.0347, y2_cm_spread_mv 3.3138, y1_cm_pd_v 1.9216e-11, y2_cm_pd_v 0.6999, pd_shifted_min_v 3.5995, model_error -0.00038117
wakeup      slow_hot       valid_us 2.2353, cmean 0.30014, active_mw 2.3176, iref_ua 6.4245, min_phase_ns 91.448, q_after_phi2d_ns 4.7555, phi1d_after_phi1_ns 1.6626, y1_cm_error_mv 1.5819, y2_cm_error_mv 1.638, vcm_error_mv 0.19616, y1_cm_spread_mv 2.7704, y2_cm_spread_mv 3.1262, y1_cm_pd_v 4.2887e-07, y2_cm_pd_v 0.69979, pd_shifted_min_v 2.9997, model_error -0.00027891
wakeup      fast_hot_3v0   valid_us 2.2353, cmean 0.30024, active_mw 3.0395, iref_ua 6.5198, min_phase_ns 92.758, q_after_phi2d_ns 3.8044, phi1d_after_phi1_ns 1.3174, y1_cm_error_mv 0.3464, y2_cm_error_mv 3.5101, vcm_error_mv 0.049556, y1_cm_spread_mv 3.5503, y2_cm_spread_mv 4.0209, y1_cm_pd_v 1.763e-06, y2_cm_pd_v 0.69981, pd_shifted_min_v 2.9993, model_error -0.00037745
wakeup      slow_bcs       valid_us 2.2353, cmean 0.30031, active_mw 2.2308, iref_ua 6.6202, min_phase_ns 92.656, q_after_phi2d_ns 3.5664, phi1d_after_phi1_ns 1.2496, y1_cm_error_mv 0.88976, y2_cm_error_mv 1.8092, vcm_error_mv 0.025868, y1_cm_spread_mv 3.3324, y2_cm_spread_mv 3.8856, y1_cm_pd_v 9.3132e-12, y2_cm_pd_v 0.69988, pd_shifted_min_v 2.9996, model_error -0.00044849
wakeup      fast_wcs       valid_us 2.2353, cmean 0.30025, active_mw 2.7459, iref_ua 6.4226, min_phase_ns 93.532, q_after_phi2d_ns 3.2502, phi1d_after_phi1_ns 1.1468, y1_cm_error_mv 0.18114, y2_cm_error_mv 3.4694, vcm_error_mv 0.40315, y1_cm_spread_mv 3.5061, y2_cm_spread_mv 4.0389, y1_cm_pd_v 2.0491e-06, y2_cm_pd_v 0.69987, pd_shifted_min_v 3.5991, model_error -0.00037639
wakeup      fs_cold_3v6    valid_us 2.2353, cmean 0.30035, active_mw 2.6808, iref_ua 6.6104, min_phase_ns 94.045, q_after_phi2d_ns 2.7609, phi1d_after_phi1_ns 0.98938, y1_cm_error_mv 1.9259, y2_cm_error_mv 0.27232, vcm_error_mv 0.079352, y1_cm_spread_mv 3.9618, y2_cm_spread_mv 4.3508, y1_cm_pd_v 1.6002e-10, y2_cm_pd_v 0.69992, pd_shifted_min_v 3.5994, model_error -0.00048584
wakeup      fast_cold_3v6  valid_us 2.2353, cmean 0.30042, active_mw 2.6674, iref_ua 6.6248, min_phase_ns 94.567, q_after_phi2d_ns 2.4306, phi1d_after_phi1_ns 0.86246, y1_cm_error_mv 0.55825, y2_cm_error_mv 1.2406, vcm_error_mv 0.064358, y1_cm_spread_mv 3.9501, y2_cm_spread_mv 4.4301, y1_cm_pd_v 5.2914e-08, y2_cm_pd_v 0.69992, pd_shifted_min_v 3.5993, model_error -0.00054477
wakeup      tt             valid_us 2.2353, cmean 0.30024, active_mw 2.422, iref_ua 6.5035, min_phase_ns 93.387, q_after_phi2d_ns 3.306, phi1d_after_phi1_ns 1.1654, y1_cm_error_mv 0.26029, y2_cm_error_mv 2.0863, vcm_error_mv 0.18598, y1_cm_spread_mv 3.3416, y2_cm_spread_mv 3.6481, y1_cm_pd_v 8.6067e-09, y2_cm_pd_v 0.69986, pd_shifted_min_v 3.2995, model_error -0.00036671
wakeup      tt_ref_1k      ref_resistance=1000.0: valid_us 2.2353, cmean 0.30148, active_mw 2.422, iref_ua 6.4707, min_phase_ns 93.389, q_after_phi2d_ns 3.3081, phi1d_after_phi1_ns 1.1654, y1_cm_error_mv 0.012958, y2_cm_error_mv 2.3221, vcm_error_mv 0.19542, y1_cm_spread_mv 3.3969, y2_cm_spread_mv 3.6688, y1_cm_pd_v 8.6067e-09, y2_cm_pd_v 0.69986, pd_shifted_min_v 3.2995, model_error -0.0016029
==========  =============  ==========================================================================================================================================================================================================================================================================================================================================================================================

4 Reference source impedance
============================

The wake-up at tt is run with each reference driven through 1 kohm (``--at
ref_resistance=1000``, run tt_ref_1k) and through the testbench's 100 ohm (run
tt) on the same circuit. Because the references must carry sampling charge
only, the corrected mean through 1 kohm must stay within 0.002 of the 100 ohm
value. The comparison is given below.

==============  =============  ==========  =====  ====================
cmean, 100 ohm  cmean, 1 kohm  difference  limit  verdict
==============  =============  ==========  =====  ====================
0.30024         0.30148        +0.001240   0.002  met on the schematic
==============  =============  ==========  =====  ====================

5 Runs that failed or were not run
==================================

The runs below gave no figure, ended with an error or are not run yet.

=========  ========  =============  ============================================================================================================================================================================================================
bench      crossing  state          reason
=========  ========  =============  ============================================================================================================================================================================================================
powerdown  slow_bcs  exit status 1  ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 10 more; see build/crossings/powerdown/slow_bcs/spec/powerdown/slow_bcs/run.log
=========  ========  =============  ============================================================================================================================================================================================================

This page was written by ``make crossings`` from the logs in
``build/crossings``.
