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
crossings are listed below.

=============  ===  =======  =======  ==============  ========
crossing       MOS  AVDD, V  DVDD, V  temperature, C  passives
=============  ===  =======  =======  ==============  ========
slow_cold_3v6  ss   3.6      1.08     -40             wcs
slow_hot       ss   3        1.08     105             wcs
fast_hot_3v0   ff   3        1.08     105             bcs
slow_bcs       ss   3        1.08     -40             bcs
fast_wcs       ff   3.6      1.32     105             wcs
fs_cold_3v6    fs   3.6      1.32     -40             bcs
=============  ===  =======  =======  ==============  ========

2 Rows
======

The table below gives each row that a bench's figures are held to, with
signoff's verdict at that crossing. A row that CI judges at tt alone is judged
here as well. The runs gave 202 verdicts: 152 met, 0 missed and 50 without a
value.

==========  =============  ========================  ==============  ==============================  ====================
bench       crossing       row                       figure          limit                           verdict
==========  =============  ========================  ==============  ==============================  ====================
ota1        slow_cold_3v6  ota1_gain                 63.80666 dB     at least 60                     met on the schematic
ota1        slow_cold_3v6  ota1_phase_margin         83.2837 deg     at least 60                     met on the schematic
ota1        slow_hot       ota1_gain                 63.74637 dB     at least 60                     met on the schematic
ota1        slow_hot       ota1_phase_margin         86.9592 deg     at least 60                     met on the schematic
ota1        fast_hot_3v0   ota1_gain                 63.88796 dB     at least 60                     met on the schematic
ota1        fast_hot_3v0   ota1_phase_margin         83.4941 deg     at least 60                     met on the schematic
ota1        slow_bcs       ota1_gain                 63.34481 dB     at least 60                     met on the schematic
ota1        slow_bcs       ota1_phase_margin         83.1631 deg     at least 60                     met on the schematic
ota1        fast_wcs       ota1_gain                                                                 not measured
ota1        fast_wcs       ota1_phase_margin                                                         not measured
ota1        fs_cold_3v6    ota1_gain                 63.91451 dB     at least 60                     met on the schematic
ota1        fs_cold_3v6    ota1_phase_margin         81.6219 deg     at least 60                     met on the schematic
ota2        slow_cold_3v6  ota2_phase_margin         76.9738 deg     at least 45                     met on the schematic
ota2        slow_hot       ota2_phase_margin         76.6773 deg     at least 45                     met on the schematic
ota2        fast_hot_3v0   ota2_phase_margin         75.4782 deg     at least 45                     met on the schematic
ota2        slow_bcs       ota2_phase_margin         75.5589 deg     at least 45                     met on the schematic
ota2        fast_wcs       ota2_phase_margin         82.3555 deg     at least 45                     met on the schematic
ota2        fs_cold_3v6    ota2_phase_margin         75.9665 deg     at least 45                     met on the schematic
ota2_range  slow_cold_3v6  ota2_range                1.174395 V      at least 0.9                    met on the schematic
ota2_range  slow_hot       ota2_range                0.983891 V      at least 0.9                    met on the schematic
ota2_range  fast_hot_3v0   ota2_range                0.900737 V      at least 0.9                    met on the schematic
ota2_range  slow_bcs       ota2_range                1.113789 V      at least 0.9                    met on the schematic
ota2_range  fast_wcs       ota2_range                1.014547 V      at least 0.9                    met on the schematic
ota2_range  fs_cold_3v6    ota2_range                1.103433 V      at least 0.9                    met on the schematic
cmfb1       slow_cold_3v6  cmfb1_recovery            31.044 ns       at most 90                      met on the schematic
cmfb1       slow_hot       cmfb1_recovery            31.819 ns       at most 90                      met on the schematic
cmfb1       fast_hot_3v0   cmfb1_recovery            28.519 ns       at most 90                      met on the schematic
cmfb1       slow_bcs       cmfb1_recovery            27.847 ns       at most 90                      met on the schematic
cmfb2       slow_cold_3v6  cmfb2_recovery            12.88175 ns     at most 90                      met on the schematic
cmfb2       slow_hot       cmfb2_recovery            7.785 ns        at most 90                      met on the schematic
cmfb2       fast_hot_3v0   cmfb2_recovery            7.063 ns        at most 90                      met on the schematic
settle      slow_cold_3v6  int1_settling             34.65605 ns     at most 90                      met on the schematic
settle      slow_hot       int1_settling             34.00535 ns     at most 90                      met on the schematic
settle      fast_hot_3v0   int1_settling             22.83145 ns     at most 90                      met on the schematic
settle      fast_wcs       int1_settling             31.22885 ns     at most 90                      met on the schematic
settle      fs_cold_3v6    int1_settling             23.91105 ns     at most 90                      met on the schematic
startup     slow_cold_3v6  bias_startup              0.223397 us     at most 5                       met on the schematic
startup     slow_cold_3v6  bias_startup_project      0.223397 us     at most 2                       met on the schematic
startup     slow_cold_3v6  bias_current              7.91203 uA      at least 5, at most 20          met on the schematic
startup     slow_hot       bias_startup              0.521206 us     at most 5                       met on the schematic
startup     slow_hot       bias_startup_project      0.521206 us     at most 2                       met on the schematic
startup     slow_hot       bias_current              11.1687 uA      at least 5, at most 20          met on the schematic
startup     fast_hot_3v0   bias_startup              0.473294 us     at most 5                       met on the schematic
startup     fast_hot_3v0   bias_startup_project      0.473294 us     at most 2                       met on the schematic
startup     fast_hot_3v0   bias_current              14.8139 uA      at least 5, at most 20          met on the schematic
startup     slow_bcs       bias_startup                                                              not measured
startup     slow_bcs       bias_startup_project                                                      not measured
startup     slow_bcs       bias_current                                                              not measured
startup     fast_wcs       bias_startup              0.416333 us     at most 5                       met on the schematic
startup     fast_wcs       bias_startup_project      0.416333 us     at most 2                       met on the schematic
startup     fast_wcs       bias_current              10.6702 uA      at least 5, at most 20          met on the schematic
startup     fs_cold_3v6    bias_startup                                                              not measured
startup     fs_cold_3v6    bias_startup_project                                                      not measured
startup     fs_cold_3v6    bias_current                                                              not measured
lsup        slow_cold_3v6  lsup_flips                1               at least 1                      met on the schematic
lsup        slow_cold_3v6  lsup_duty                 0.62722 ns      at most 2                       met on the schematic
lsup        slow_cold_3v6  lsup_delay                1.508802 ns     at most 10                      met on the schematic
lsup        slow_hot       lsup_flips                1               at least 1                      met on the schematic
lsup        slow_hot       lsup_duty                 0.37555 ns      at most 2                       met on the schematic
lsup        slow_hot       lsup_delay                1.396059 ns     at most 10                      met on the schematic
lsup        fast_hot_3v0   lsup_flips                1               at least 1                      met on the schematic
lsup        fast_hot_3v0   lsup_duty                 0.18289 ns      at most 2                       met on the schematic
lsup        fast_hot_3v0   lsup_delay                0.9874286 ns    at most 10                      met on the schematic
powerdown   slow_cold_3v6  powerdown_current         0.004924802 uA  at most 2                       met on the schematic
powerdown   slow_hot       powerdown_current         0.01697633 uA   at most 2                       met on the schematic
powerdown   fast_hot_3v0   powerdown_current         0.4673156 uA    at most 2                       met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_rout           2.07909 kohm    at most 2.5                     met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_margin         88.9799 deg     at least 45                     met on the schematic
vcm_buffer  slow_cold_3v6  vcm_buffer_settle         0.877404 us     at most 2.08                    met on the schematic
vcm_buffer  slow_cold_3v6  vcm_divider_current       2.98 uA         at most 4                       met on the schematic
vcm_buffer  slow_hot       vcm_buffer_rout           2.28791 kohm    at most 2.5                     met on the schematic
vcm_buffer  slow_hot       vcm_buffer_margin         88.9578 deg     at least 45                     met on the schematic
vcm_buffer  slow_hot       vcm_buffer_settle         0.865976 us     at most 2.08                    met on the schematic
vcm_buffer  slow_hot       vcm_divider_current       2.90439 uA      at most 4                       met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_rout           1.78041 kohm    at most 2.5                     met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_margin         88.9615 deg     at least 45                     met on the schematic
vcm_buffer  fast_hot_3v0   vcm_buffer_settle         0.734801 us     at most 2.08                    met on the schematic
vcm_buffer  fast_hot_3v0   vcm_divider_current       3.55232 uA      at most 4                       met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_rout           1.66812 kohm    at most 2.5                     met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_margin         88.9872 deg     at least 45                     met on the schematic
vcm_buffer  slow_bcs       vcm_buffer_settle         0.667696 us     at most 2.08                    met on the schematic
vcm_buffer  slow_bcs       vcm_divider_current       3.6399 uA       at most 4                       met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_rout           2.28717 kohm    at most 2.5                     met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_margin         88.9448 deg     at least 45                     met on the schematic
vcm_buffer  fast_wcs       vcm_buffer_settle         0.998205 us     at most 2.08                    met on the schematic
vcm_buffer  fast_wcs       vcm_divider_current       2.90826 uA      at most 4                       met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_rout           1.64962 kohm    at most 2.5                     met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_margin         89.0146 deg     at least 45                     met on the schematic
vcm_buffer  fs_cold_3v6    vcm_buffer_settle         0.609464 us     at most 2.08                    met on the schematic
vcm_buffer  fs_cold_3v6    vcm_divider_current       3.63677 uA      at most 4                       met on the schematic
wakeup      slow_cold_3v6  active_power              2.05437 mW      at most 4                       met on the schematic
wakeup      slow_cold_3v6  valid_time                6.53182 us      at most 20                      met on the schematic
wakeup      slow_cold_3v6  valid_time_stretch        6.53182 us      at most 10                      met on the schematic
wakeup      slow_cold_3v6  corrected_mean_tt         0.300245        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_cold_3v6  corrected_mean            0.300245        at least 0.28, at most 0.32     met on the schematic
wakeup      slow_cold_3v6  model_agreement           -0.000359558    at least -0.01, at most 0.01    met on the schematic
wakeup      slow_cold_3v6  decision_before_feedback  4.15874 ns      at least 1                      met on the schematic
wakeup      slow_cold_3v6  int1_state_at_release     2.43341 mV      at most 10                      met on the schematic
wakeup      slow_cold_3v6  int2_state_at_release     4.75651 mV      at most 10                      met on the schematic
wakeup      slow_cold_3v6  vcm_at_release            0.243971 mV     at most 1                       met on the schematic
wakeup      slow_cold_3v6  reference_current         6.51095 uA      at most 15                      met on the schematic
wakeup      slow_cold_3v6  corrected_mean_typical    0.300245        at least 0.298, at most 0.302   met on the schematic
wakeup      slow_cold_3v6  model_error               -0.000359558    at least -0.003, at most 0.003  met on the schematic
wakeup      slow_cold_3v6  phase_width               91.6898 ns      at least 90                     met on the schematic
wakeup      slow_hot       active_power                                                              not measured
wakeup      slow_hot       valid_time                                                                not measured
wakeup      slow_hot       valid_time_stretch                                                        not measured
wakeup      slow_hot       corrected_mean_tt                                                         not measured
wakeup      slow_hot       corrected_mean                                                            not measured
wakeup      slow_hot       model_agreement                                                           not measured
wakeup      slow_hot       decision_before_feedback                                                  not measured
wakeup      slow_hot       int1_state_at_release                                                     not measured
wakeup      slow_hot       int2_state_at_release                                                     not measured
wakeup      slow_hot       vcm_at_release                                                            not measured
wakeup      slow_hot       reference_current                                                         not measured
wakeup      slow_hot       corrected_mean_typical                                                    not measured
wakeup      slow_hot       model_error                                                               not measured
wakeup      slow_hot       phase_width                                                               not measured
wakeup      fast_hot_3v0   active_power              3.00291 mW      at most 4                       met on the schematic
wakeup      fast_hot_3v0   valid_time                6.53182 us      at most 20                      met on the schematic
wakeup      fast_hot_3v0   valid_time_stretch        6.53182 us      at most 10                      met on the schematic
wakeup      fast_hot_3v0   corrected_mean_tt         0.300484        at least 0.28, at most 0.32     met on the schematic
wakeup      fast_hot_3v0   corrected_mean            0.300484        at least 0.28, at most 0.32     met on the schematic
wakeup      fast_hot_3v0   model_agreement           -0.000610479    at least -0.01, at most 0.01    met on the schematic
wakeup      fast_hot_3v0   decision_before_feedback  3.70374 ns      at least 1                      met on the schematic
wakeup      fast_hot_3v0   int1_state_at_release     3.99439 mV      at most 10                      met on the schematic
wakeup      fast_hot_3v0   int2_state_at_release     7.57161 mV      at most 10                      met on the schematic
wakeup      fast_hot_3v0   vcm_at_release            0.0530737 mV    at most 1                       met on the schematic
wakeup      fast_hot_3v0   reference_current         6.55637 uA      at most 15                      met on the schematic
wakeup      fast_hot_3v0   corrected_mean_typical    0.300484        at least 0.298, at most 0.302   met on the schematic
wakeup      fast_hot_3v0   model_error               -0.000610479    at least -0.003, at most 0.003  met on the schematic
wakeup      fast_hot_3v0   phase_width               93.0401 ns      at least 90                     met on the schematic
wakeup      slow_bcs       active_power              2.19817 mW      at most 4                       met on the schematic
wakeup      slow_bcs       valid_time                6.53182 us      at most 20                      met on the schematic
wakeup      slow_bcs       valid_time_stretch        6.53182 us      at most 10                      met on the schematic
wakeup      slow_bcs       corrected_mean_tt         0.30032         at least 0.28, at most 0.32     met on the schematic
wakeup      slow_bcs       corrected_mean            0.30032         at least 0.28, at most 0.32     met on the schematic
wakeup      slow_bcs       model_agreement           -0.000443005    at least -0.01, at most 0.01    met on the schematic
wakeup      slow_bcs       decision_before_feedback  3.5947 ns       at least 1                      met on the schematic
wakeup      slow_bcs       int1_state_at_release     2.61139 mV      at most 10                      met on the schematic
wakeup      slow_bcs       int2_state_at_release     5.22982 mV      at most 10                      met on the schematic
wakeup      slow_bcs       vcm_at_release            0.0384235 mV    at most 1                       met on the schematic
wakeup      slow_bcs       reference_current         6.62887 uA      at most 15                      met on the schematic
wakeup      slow_bcs       corrected_mean_typical    0.30032         at least 0.298, at most 0.302   met on the schematic
wakeup      slow_bcs       model_error               -0.000443005    at least -0.003, at most 0.003  met on the schematic
wakeup      slow_bcs       phase_width               92.9251 ns      at least 90                     met on the schematic
wakeup      fast_wcs       active_power              2.71646 mW      at most 4                       met on the schematic
wakeup      fast_wcs       valid_time                6.53182 us      at most 20                      met on the schematic
wakeup      fast_wcs       valid_time_stretch        6.53182 us      at most 10                      met on the schematic
wakeup      fast_wcs       corrected_mean_tt         0.300305        at least 0.28, at most 0.32     met on the schematic
wakeup      fast_wcs       corrected_mean            0.300305        at least 0.28, at most 0.32     met on the schematic
wakeup      fast_wcs       model_agreement           -0.000415606    at least -0.01, at most 0.01    met on the schematic
wakeup      fast_wcs       decision_before_feedback  4.21262 ns      at least 1                      met on the schematic
wakeup      fast_wcs       int1_state_at_release     4.31308 mV      at most 10                      met on the schematic
wakeup      fast_wcs       int2_state_at_release     7.54451 mV      at most 10                      met on the schematic
wakeup      fast_wcs       vcm_at_release            0.35038 mV      at most 1                       met on the schematic
wakeup      fast_wcs       reference_current         6.43036 uA      at most 15                      met on the schematic
wakeup      fast_wcs       corrected_mean_typical    0.300305        at least 0.298, at most 0.302   met on the schematic
wakeup      fast_wcs       model_error               -0.000415606    at least -0.003, at most 0.003  met on the schematic
wakeup      fast_wcs       phase_width               91.9884 ns      at least 90                     met on the schematic
wakeup      fs_cold_3v6    active_power              2.63945 mW      at most 4                       met on the schematic
wakeup      fs_cold_3v6    valid_time                6.53182 us      at most 20                      met on the schematic
wakeup      fs_cold_3v6    valid_time_stretch        6.53182 us      at most 10                      met on the schematic
wakeup      fs_cold_3v6    corrected_mean_tt         0.300496        at least 0.28, at most 0.32     met on the schematic
wakeup      fs_cold_3v6    corrected_mean            0.300496        at least 0.28, at most 0.32     met on the schematic
wakeup      fs_cold_3v6    model_agreement           -0.000612044    at least -0.01, at most 0.01    met on the schematic
wakeup      fs_cold_3v6    decision_before_feedback  3.23228 ns      at least 1                      met on the schematic
wakeup      fs_cold_3v6    int1_state_at_release     3.59855 mV      at most 10                      met on the schematic
wakeup      fs_cold_3v6    int2_state_at_release     5.23251 mV      at most 10                      met on the schematic
wakeup      fs_cold_3v6    vcm_at_release            0.0944621 mV    at most 1                       met on the schematic
wakeup      fs_cold_3v6    reference_current         6.63721 uA      at most 15                      met on the schematic
wakeup      fs_cold_3v6    corrected_mean_typical    0.300496        at least 0.298, at most 0.302   met on the schematic
wakeup      fs_cold_3v6    model_error               -0.000612044    at least -0.003, at most 0.003  met on the schematic
wakeup      fs_cold_3v6    phase_width               93.3556 ns      at least 90                     met on the schematic
wakeup      tt             active_power                                                              not measured
wakeup      tt             valid_time                                                                not measured
wakeup      tt             valid_time_stretch                                                        not measured
wakeup      tt             corrected_mean_tt                                                         not measured
wakeup      tt             corrected_mean                                                            not measured
wakeup      tt             model_agreement                                                           not measured
wakeup      tt             decision_before_feedback                                                  not measured
wakeup      tt             int1_state_at_release                                                     not measured
wakeup      tt             int2_state_at_release                                                     not measured
wakeup      tt             vcm_at_release                                                            not measured
wakeup      tt             reference_current                                                         not measured
wakeup      tt             corrected_mean_typical                                                    not measured
wakeup      tt             model_error                                                               not measured
wakeup      tt             phase_width                                                               not measured
wakeup      tt_ref_1k      active_power                                                              not measured
wakeup      tt_ref_1k      valid_time                                                                not measured
wakeup      tt_ref_1k      valid_time_stretch                                                        not measured
wakeup      tt_ref_1k      corrected_mean_tt                                                         not measured
wakeup      tt_ref_1k      corrected_mean                                                            not measured
wakeup      tt_ref_1k      model_agreement                                                           not measured
wakeup      tt_ref_1k      decision_before_feedback                                                  not measured
wakeup      tt_ref_1k      int1_state_at_release                                                     not measured
wakeup      tt_ref_1k      int2_state_at_release                                                     not measured
wakeup      tt_ref_1k      vcm_at_release                                                            not measured
wakeup      tt_ref_1k      reference_current                                                         not measured
wakeup      tt_ref_1k      corrected_mean_typical                                                    not measured
wakeup      tt_ref_1k      model_error                                                               not measured
wakeup      tt_ref_1k      phase_width                                                               not measured
==========  =============  ========================  ==============  ==============================  ====================

3 Other figures
===============

Every figure with a unit that the same runs print is listed below, including
those held to a row.

==========  =============  ========================================================================================================================================================================================================================================================================================================================================
bench       crossing       figures
==========  =============  ========================================================================================================================================================================================================================================================================================================================================
ota1        slow_cold_3v6  gain_db 63.807, gm_us 630.57, idd_ua 313.8, pm_phi1_deg 84.544, pm_phi2_deg 95.162, pm_reset_deg 83.284, pm_deg 83.284, ugf_mhz 62.77, ugf_phi1_mhz 90.751, ugf_reset_mhz 92.281
ota1        slow_hot       gain_db 63.746, gm_us 615.29, idd_ua 440.08, pm_phi1_deg 88.893, pm_phi2_deg 101.23, pm_reset_deg 86.959, pm_deg 86.959, ugf_mhz 63.69, ugf_phi1_mhz 89.466, ugf_reset_mhz 88.888
ota1        fast_hot_3v0   gain_db 63.888, gm_us 764.71, idd_ua 585.68, pm_phi1_deg 85.633, pm_phi2_deg 97.601, pm_reset_deg 83.494, pm_deg 83.494, ugf_mhz 86.545, ugf_phi1_mhz 122.21, ugf_reset_mhz 122.11
ota1        slow_bcs       gain_db 63.345, gm_us 753.82, idd_ua 422.42, pm_phi1_deg 85.152, pm_phi2_deg 97.631, pm_reset_deg 83.163, pm_deg 83.163, ugf_mhz 83.508, ugf_phi1_mhz 120.9, ugf_reset_mhz 121.63
ota1        fs_cold_3v6    gain_db 63.915, gm_us 754.99, idd_ua 414.65, pm_phi1_deg 83.107, pm_phi2_deg 93.645, pm_reset_deg 81.622, pm_deg 81.622, ugf_mhz 83.973, ugf_phi1_mhz 120.77, ugf_reset_mhz 122.97
ota2        slow_cold_3v6  gain_db 66.57, gm_us 241.41, idd_ua 119.36, pm_phi1_deg 78.461, pm_phi2_deg 97.847, pm_reset_deg 76.974, pm_deg 76.974, ugf_mhz 14.917, ugf_phi1_mhz 89.501, ugf_reset_mhz 94.307
ota2        slow_hot       gain_db 66.431, gm_us 232.19, idd_ua 166.83, pm_phi1_deg 79.02, pm_phi2_deg 99.262, pm_reset_deg 76.677, pm_deg 76.677, ugf_mhz 14.294, ugf_phi1_mhz 85.823, ugf_reset_mhz 88.993
ota2        fast_hot_3v0   gain_db 66.394, gm_us 289.75, idd_ua 221.88, pm_phi1_deg 78.288, pm_phi2_deg 97.318, pm_reset_deg 75.478, pm_deg 75.478, ugf_mhz 19.233, ugf_phi1_mhz 107.9, ugf_reset_mhz 115.83
ota2        slow_bcs       gain_db 66.051, gm_us 289.65, idd_ua 160.47, pm_phi1_deg 77.897, pm_phi2_deg 101.35, pm_reset_deg 75.559, pm_deg 75.559, ugf_mhz 18.771, ugf_phi1_mhz 110.08, ugf_reset_mhz 116.95
ota2        fast_wcs       gain_db 30.272, gm_us 236.27, idd_ua 160.94, pm_phi1_deg 85.523, pm_phi2_deg 90.888, pm_reset_deg 82.356, pm_deg 82.356, ugf_mhz 16.613, ugf_phi1_mhz 67.17, ugf_reset_mhz 77.243
ota2        fs_cold_3v6    gain_db 66.285, gm_us 289.8, idd_ua 157.64, pm_phi1_deg 77.727, pm_phi2_deg 96.894, pm_reset_deg 75.966, pm_deg 75.966, ugf_mhz 19.347, ugf_phi1_mhz 110.75, ugf_reset_mhz 118.14
ota2_range  slow_cold_3v6  range_v 1.1744, range_pos_v 1.1764, range_neg_v 1.1744
ota2_range  slow_hot       range_v 0.98389, range_pos_v 0.98445, range_neg_v 0.98389
ota2_range  fast_hot_3v0   range_v 0.90074, range_pos_v 0.96961, range_neg_v 0.90074
ota2_range  slow_bcs       range_v 1.1138, range_pos_v 1.1146, range_neg_v 1.1138
ota2_range  fast_wcs       range_v 1.0145, range_pos_v 1.016, range_neg_v 1.0145
ota2_range  fs_cold_3v6    range_v 1.1034, range_pos_v 1.1781, range_neg_v 1.1034
cmfb1       slow_cold_3v6  recover_phi1_ns 31.044, recover_phi2_ns 9.7797, recover_ns 31.044, left_mv 0.0083691, ref_phi1_v 1.5552, ref_phi2_v 1.486, kick_mv 98.808
cmfb1       slow_hot       recover_phi1_ns 31.819, recover_phi2_ns 10.33, recover_ns 31.819, left_mv 0.0046183, ref_phi1_v 1.5293, ref_phi2_v 1.4852, kick_mv 108.93
cmfb1       fast_hot_3v0   recover_phi1_ns 28.519, recover_phi2_ns 8.7137, recover_ns 28.519, left_mv 0.016043, ref_phi1_v 1.5472, ref_phi2_v 1.4847, kick_mv 108.6
cmfb1       slow_bcs       recover_phi1_ns 27.847, recover_phi2_ns 8.6988, recover_ns 27.847, left_mv 0.0094239, ref_phi1_v 1.5394, ref_phi2_v 1.4861, kick_mv 107.87
cmfb2       slow_cold_3v6  recover_phi1_ns 7.404, recover_phi2_ns 12.882, recover_ns 12.882, left_mv 0.013022, ref_phi1_v 1.5575, ref_phi2_v 1.4887, kick_mv 143.44
cmfb2       slow_hot       recover_phi1_ns 7.785, recover_phi2_ns 7.6387, recover_ns 7.785, left_mv 0.00035567, ref_phi1_v 1.5346, ref_phi2_v 1.4872, kick_mv 143.05
cmfb2       fast_hot_3v0   recover_phi1_ns 7.063, recover_phi2_ns 6.2467, recover_ns 7.063, left_mv 0.0083792, ref_phi1_v 1.5517, ref_phi2_v 1.4846, kick_mv 142.33
settle      slow_cold_3v6  settle_ns 34.656, step_v 0.80343, ref_v 0.79903
settle      slow_hot       settle_ns 34.005, step_v 0.80347, ref_v 0.79911
settle      fast_hot_3v0   settle_ns 22.831, step_v 0.80447, ref_v 0.79902
settle      fast_wcs       settle_ns 31.229, step_v 0.80367, ref_v 0.79917
settle      fs_cold_3v6    settle_ns 23.911, step_v 0.80449, ref_v 0.79902
startup     slow_cold_3v6  start_us 0.2234, start_pd_us 0.2234, start_ramp_us 0.18606, ib_ua 7.912, vcm_v 1.4913, ipd_na 0.48601, iq_ua 69.613
startup     slow_hot       start_us 0.52121, start_pd_us 0.52121, start_ramp_us 0.51113, ib_ua 11.169, vcm_v 1.486, ipd_na 0.94653, iq_ua 97.147
startup     fast_hot_3v0   start_us 0.47329, start_pd_us 0.47329, start_ramp_us 0.46697, ib_ua 14.814, vcm_v 1.4875, ipd_na 1.3981, iq_ua 128.62
startup     fast_wcs       start_us 0.41633, start_pd_us 0.41633, start_ramp_us 0.41176, ib_ua 10.67, vcm_v 1.503, ipd_na 1.5638, iq_ua 92.873
lsup        slow_cold_3v6  dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.4979, duty_ns 0.49491, lspd_ua 0.00020266; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.5088, duty_ns 0.62722, lspd_ua 0.00023656; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.96378, duty_ns 0.07412, lspd_ua 0.00020266; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95181, duty_ns 0.19754, lspd_ua 0.00023656
lsup        slow_hot       dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.3961, duty_ns 0.27594, lspd_ua 0.00048464; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.3896, duty_ns 0.37555, lspd_ua 0.00058835; dvdd=1.32 vdd=3.0: flips 1, delay_ns 1.0244, duty_ns 0.01411, lspd_ua 0.00048465; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.99793, duty_ns 0.11858, lspd_ua 0.00058835
lsup        fast_hot_3v0   dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.98743, duty_ns 0.12565, lspd_ua 0.0018645; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.97319, duty_ns 0.18289, lspd_ua 0.002347; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.78769, duty_ns 0.01301, lspd_ua 0.0018645; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.76361, duty_ns 0.0752, lspd_ua 0.002347
comparator  slow_cold_3v6  resolve_ns 0.86031, hyst_mv 0.20288, offset_mv -0.10001, idd_ua 33.172
comparator  slow_hot       resolve_ns 1.5202, hyst_mv 0.20435, offset_mv -0.1, idd_ua 45.705
comparator  fast_hot_3v0   resolve_ns 1.2382, hyst_mv 0.20377, offset_mv -0.099981, idd_ua 60.718
clkgen      slow_cold_3v6  gap_ns 3.8124, phase_ns 91.518, delay_d_ns 1.7876, delay_d2_ns 1.7968, skew_ns -0.17341, first_phase_ns 92.583, stopped 1, sel_rise_ns 0.64982, sel_fall_ns 0.85386, sel_overlap 0
clkgen      slow_hot       gap_ns 4.4191, phase_ns 91.059, delay_d_ns 2.0318, delay_d2_ns 2.0441, skew_ns -0.24082, first_phase_ns 91.338, stopped 1, sel_rise_ns 1.0012, sel_fall_ns 1.197, sel_overlap 0
clkgen      fast_hot_3v0   gap_ns 3.1697, phase_ns 93.028, delay_d_ns 1.4447, delay_d2_ns 1.4549, skew_ns -0.21465, first_phase_ns 93.044, stopped 1, sel_rise_ns 0.7629, sel_fall_ns 0.94582, sel_overlap 0
powerdown   slow_cold_3v6  valid_v 4.9266e-08, ipd_ua 0.0049248, avdd_ua 0.0041956, dvdd_ua 0.0007074, ref_ua 1.5824e-05, pins_ua 6.0066e-06
powerdown   slow_hot       valid_v 3.0182e-07, ipd_ua 0.016976, avdd_ua 0.0055268, dvdd_ua 0.011335, ref_ua 9.5859e-05, pins_ua 1.8218e-05
powerdown   fast_hot_3v0   valid_v 9.6416e-06, ipd_ua 0.46732, avdd_ua 0.02326, dvdd_ua 0.4436, ref_ua 0.0004243, pins_ua 3.0293e-05
vcm_buffer  slow_cold_3v6  iref_ua 2.98, iq_ua 69.613, vcm_v 1.4913, divider_v 1.4826, rout_kohm 2.0791, margin_deg 88.98, margin_phi1_deg 88.98, margin_phi2_deg 89.007, ugf_mhz 5.8415, loop_gain_db 41.052, probe_deg 59.651, probe_known_deg 59.651, kick_mv 2.688, settle_us 0.8774, vcm_pd_v 0.0024181, ipd_na 0.20658
vcm_buffer  slow_hot       iref_ua 2.9044, iq_ua 97.148, vcm_v 1.486, divider_v 1.4821, rout_kohm 2.2879, margin_deg 88.958, margin_phi1_deg 88.972, margin_phi2_deg 88.958, ugf_mhz 5.3372, loop_gain_db 40.805, probe_deg 59.651, probe_known_deg 59.651, kick_mv 3.672, settle_us 0.86598, vcm_pd_v 1.7356, ipd_na 0.21656
vcm_buffer  fast_hot_3v0   iref_ua 3.5523, iq_ua 128.62, vcm_v 1.4875, divider_v 1.4829, rout_kohm 1.7804, margin_deg 88.962, margin_phi1_deg 89.032, margin_phi2_deg 88.962, ugf_mhz 8.1161, loop_gain_db 40.285, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.701, settle_us 0.7348, vcm_pd_v 2.5455, ipd_na 0.35797
vcm_buffer  slow_bcs       iref_ua 3.6399, iq_ua 94.079, vcm_v 1.4957, divider_v 1.4923, rout_kohm 1.6681, margin_deg 88.987, margin_phi1_deg 89.054, margin_phi2_deg 88.987, ugf_mhz 8.6255, loop_gain_db 40.71, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.457, settle_us 0.6677, vcm_pd_v 0.0012168, ipd_na 0.17179
vcm_buffer  fast_wcs       iref_ua 2.9083, iq_ua 92.873, vcm_v 1.503, divider_v 1.4931, rout_kohm 2.2872, margin_deg 88.945, margin_phi1_deg 88.945, margin_phi2_deg 88.974, ugf_mhz 5.3402, loop_gain_db 40.692, probe_deg 59.651, probe_known_deg 59.651, kick_mv 3.662, settle_us 0.99821, vcm_pd_v 2.8748, ipd_na 0.44433
vcm_buffer  fs_cold_3v6    iref_ua 3.6368, iq_ua 91.667, vcm_v 1.5003, divider_v 1.4916, rout_kohm 1.6496, margin_deg 89.015, margin_phi1_deg 89.05, margin_phi2_deg 89.015, ugf_mhz 8.7068, loop_gain_db 40.616, probe_deg 59.651, probe_known_deg 59.651, kick_mv 0.372, settle_us 0.60946, vcm_pd_v 0.016448, ipd_na 0.20683
wakeup      slow_cold_3v6  valid_us 6.5318, cmean 0.30024, active_mw 2.0544, iref_ua 6.511, min_phase_ns 91.69, q_after_phi2d_ns 4.1587, y1_cm_error_mv 2.4334, y2_cm_error_mv 4.7565, vcm_error_mv 0.24397, y1_cm_spread_mv 2.7852, y2_cm_spread_mv 2.8509, y1_cm_pd_v 0.083233, y2_cm_pd_v 0.10019, pd_shifted_min_v 3.5989, model_error -0.00035956
wakeup      fast_hot_3v0   valid_us 6.5318, cmean 0.30048, active_mw 3.0029, iref_ua 6.5564, min_phase_ns 93.04, q_after_phi2d_ns 3.7037, y1_cm_error_mv 3.9944, y2_cm_error_mv 7.5716, vcm_error_mv 0.053074, y1_cm_spread_mv 3.5584, y2_cm_spread_mv 3.5853, y1_cm_pd_v 2.8409, y2_cm_pd_v 2.8195, pd_shifted_min_v 2.9984, model_error -0.00061048
wakeup      slow_bcs       valid_us 6.5318, cmean 0.30032, active_mw 2.1982, iref_ua 6.6289, min_phase_ns 92.925, q_after_phi2d_ns 3.5947, y1_cm_error_mv 2.6114, y2_cm_error_mv 5.2298, vcm_error_mv 0.038423, y1_cm_spread_mv 3.3836, y2_cm_spread_mv 3.6034, y1_cm_pd_v 0.066206, y2_cm_pd_v 0.079459, pd_shifted_min_v 2.9992, model_error -0.00044301
wakeup      fast_wcs       valid_us 6.5318, cmean 0.3003, active_mw 2.7165, iref_ua 6.4304, min_phase_ns 91.988, q_after_phi2d_ns 4.2126, y1_cm_error_mv 4.3131, y2_cm_error_mv 7.5445, vcm_error_mv 0.35038, y1_cm_spread_mv 3.0755, y2_cm_spread_mv 2.9817, y1_cm_pd_v 3.4016, y2_cm_pd_v 3.3701, pd_shifted_min_v 3.5978, model_error -0.00041561
wakeup      fs_cold_3v6    valid_us 6.5318, cmean 0.3005, active_mw 2.6395, iref_ua 6.6372, min_phase_ns 93.356, q_after_phi2d_ns 3.2323, y1_cm_error_mv 3.5985, y2_cm_error_mv 5.2325, vcm_error_mv 0.094462, y1_cm_spread_mv 3.5715, y2_cm_spread_mv 3.6478, y1_cm_pd_v 0.13551, y2_cm_pd_v 0.17476, pd_shifted_min_v 3.5988, model_error -0.00061204
==========  =============  ========================================================================================================================================================================================================================================================================================================================================

4 Reference source impedance
============================

The wake-up at tt is run with each reference driven through 1 kohm (``--at
ref_resistance=1000``, run tt_ref_1k) and through the testbench's 100 ohm (run
tt) on the same circuit. Because the references must carry sampling charge
only, the corrected mean through 1 kohm must stay within 0.002 of the 100 ohm
value. The comparison is given below.

==============  =============  ==========  =====  =======================================
cmean, 100 ohm  cmean, 1 kohm  difference  limit  verdict
==============  =============  ==========  =====  =======================================
                                           0.002  not judged, the tt run printed no cmean
==============  =============  ==========  =====  =======================================

5 Runs that failed or were not run
==================================

The runs below gave no figure, ended with an error or are not run yet.

==========  ===========  =============  ============================================================================================================================================================================================================================================
bench       crossing     state          reason
==========  ===========  =============  ============================================================================================================================================================================================================================================
ota1        fast_wcs     exit status 1  ngspice: Error:  pm_2 equals what?., Error:  ugf_2 equals what?. and 4 more; see build/crossings/ota1/fast_wcs/spec/ota1/fast_wcs/run.log
cmfb1       fast_wcs     not run yet
cmfb1       fs_cold_3v6  not run yet
cmfb2       slow_bcs     not run yet
cmfb2       fast_wcs     not run yet
cmfb2       fs_cold_3v6  not run yet
settle      slow_bcs     not run yet
startup     slow_bcs     exit status 1  ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.00009e-05, timestep = 6.25e-21: trouble with node "avdd", tran simulation(s) aborted and 2 more; see build/crossings/startup/slow_bcs/spec/startup/slow_bcs/run.log
startup     fs_cold_3v6  exit status 1  ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.00009e-05, timestep = 6.25e-21: trouble with node "avdd", tran simulation(s) aborted and 2 more; see build/crossings/startup/fs_cold_3v6/spec/startup/fs_cold_3v6/run.log
lsup        slow_bcs     not run yet
lsup        fast_wcs     not run yet
lsup        fs_cold_3v6  not run yet
comparator  slow_bcs     not run yet
comparator  fast_wcs     not run yet
comparator  fs_cold_3v6  not run yet
clkgen      slow_bcs     not run yet
clkgen      fast_wcs     not run yet
clkgen      fs_cold_3v6  not run yet
powerdown   slow_bcs     not run yet
powerdown   fast_wcs     not run yet
powerdown   fs_cold_3v6  not run yet
wakeup      slow_hot     exit status 1  the command of bench wakeup exited with 1: error: wakeup bench: run: 'Transient op started' in /work/main/build/crossings/wakeup/slow_hot/spec/wakeup/slow_hot/run.log; see build/crossings/wakeup/slow_hot/spec/wakeup/slow_hot/command.log
wakeup      tt           exit status 1  the command of bench wakeup exited with 1: error: wakeup bench: settle: no result in 20 minutes; see build/crossings/wakeup/tt/spec/wakeup/tt/command.log
wakeup      tt_ref_1k    exit status 1  the command of bench wakeup exited with 1: error: wakeup bench: settle: no result in 20 minutes; see build/crossings/wakeup/tt_ref_1k/spec/wakeup/tt_ref_resistance_1000.0/command.log
==========  ===========  =============  ============================================================================================================================================================================================================================================

This page was written by ``make crossings`` from the logs in
``build/crossings``.
