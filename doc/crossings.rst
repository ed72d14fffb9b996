.. ----------------------------------------------------------------------------
.. crossings.rst  corner crossings outside CI
.. ----------------------------------------------------------------------------

================
Corner crossings
================

1 Crossings
===========

Each block's bench and the whole-circuit wake-up are run once, outside CI, at
the crossings that the supply, temperature and process ranges allow. The drawn
first integrator and its cells are simulated from their extraction, and every
other block from its schematic, so a verdict reads "met" where the bench holds
only extracted cells and "met on the schematic" where it holds any schematic.
The crossings are listed below.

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
here as well. The runs gave 144 verdicts: 122 met, 15 missed and 7 without a
value.

==========  =============  ========================  ==============  ===========================  =======================
bench       crossing       row                       figure          limit                        verdict
==========  =============  ========================  ==============  ===========================  =======================
ota1        slow_cold_3v6  ota1_gain                 63.92323 dB     at least 60                  met
ota1        slow_cold_3v6  ota1_phase_margin         83.5358 deg     at least 60                  met
ota1        slow_hot       ota1_gain                 63.89485 dB     at least 60                  met
ota1        slow_hot       ota1_phase_margin         86.0466 deg     at least 60                  met
ota1        fast_hot_3v0   ota1_gain                 64.33048 dB     at least 60                  met
ota1        fast_hot_3v0   ota1_phase_margin         82.9464 deg     at least 60                  met
ota1        slow_bcs       ota1_gain                 63.34295 dB     at least 60                  met
ota1        slow_bcs       ota1_phase_margin         82.9857 deg     at least 60                  met
ota1        fast_wcs       ota1_gain                 65.06874 dB     at least 60                  met
ota1        fast_wcs       ota1_phase_margin         83.9705 deg     at least 60                  met
ota1        fs_cold_3v6    ota1_gain                 63.96635 dB     at least 60                  met
ota1        fs_cold_3v6    ota1_phase_margin         81.7581 deg     at least 60                  met
ota2        slow_cold_3v6  ota2_phase_margin         76.5951 deg     at least 45                  met on the schematic
ota2        slow_hot       ota2_phase_margin                                                      not measured
ota2        fast_hot_3v0   ota2_phase_margin         76.3753 deg     at least 45                  met on the schematic
ota2        slow_bcs       ota2_phase_margin         75.7671 deg     at least 45                  met on the schematic
ota2        fast_wcs       ota2_phase_margin         77.0801 deg     at least 45                  met on the schematic
ota2        fs_cold_3v6    ota2_phase_margin         75.6743 deg     at least 45                  met on the schematic
ota2_range  slow_cold_3v6  ota2_range                1.101577 V      at least 0.9                 met on the schematic
ota2_range  slow_hot       ota2_range                1.054251 V      at least 0.9                 met on the schematic
ota2_range  fast_hot_3v0   ota2_range                1.038642 V      at least 0.9                 met on the schematic
ota2_range  slow_bcs       ota2_range                1.11437 V       at least 0.9                 met on the schematic
ota2_range  fast_wcs       ota2_range                1.014579 V      at least 0.9                 met on the schematic
ota2_range  fs_cold_3v6    ota2_range                1.102392 V      at least 0.9                 met on the schematic
cmfb1       slow_cold_3v6  cmfb1_recovery            26.449 ns       at most 90                   met on the schematic
cmfb1       slow_hot       cmfb1_recovery            38.821 ns       at most 90                   met on the schematic
cmfb1       fast_hot_3v0   cmfb1_recovery            35.766 ns       at most 90                   met on the schematic
cmfb1       slow_bcs       cmfb1_recovery            29.823 ns       at most 90                   met on the schematic
cmfb1       fast_wcs       cmfb1_recovery            32.13 ns        at most 90                   met on the schematic
cmfb1       fs_cold_3v6    cmfb1_recovery            24.67 ns        at most 90                   met on the schematic
cmfb2       slow_cold_3v6  cmfb2_recovery            10.96275 ns     at most 90                   met on the schematic
cmfb2       slow_hot       cmfb2_recovery            9.733 ns        at most 90                   met on the schematic
cmfb2       fast_hot_3v0   cmfb2_recovery            9.079 ns        at most 90                   met on the schematic
cmfb2       slow_bcs       cmfb2_recovery            11.71575 ns     at most 90                   met on the schematic
cmfb2       fast_wcs       cmfb2_recovery            8.005 ns        at most 90                   met on the schematic
cmfb2       fs_cold_3v6    cmfb2_recovery            9.50675 ns      at most 90                   met on the schematic
settle      slow_cold_3v6  int1_settling             28.65525 ns     at most 90                   met on the schematic
settle      slow_hot       int1_settling             42.03595 ns     at most 90                   met on the schematic
settle      fast_hot_3v0   int1_settling             29.03865 ns     at most 90                   met on the schematic
settle      slow_bcs       int1_settling             27.21175 ns     at most 90                   met on the schematic
settle      fast_wcs       int1_settling             31.38285 ns     at most 90                   met on the schematic
settle      fs_cold_3v6    int1_settling             20.79615 ns     at most 90                   met on the schematic
startup     slow_cold_3v6  bias_startup              0.162793 us     at most 5                    met on the schematic
startup     slow_cold_3v6  bias_startup_project      0.162793 us     at most 2                    met on the schematic
startup     slow_hot       bias_startup              0.314495 us     at most 5                    met on the schematic
startup     slow_hot       bias_startup_project      0.314495 us     at most 2                    met on the schematic
startup     fast_hot_3v0   bias_startup              0.284324 us     at most 5                    met on the schematic
startup     fast_hot_3v0   bias_startup_project      0.284324 us     at most 2                    met on the schematic
startup     slow_bcs       bias_startup              0.201663 us     at most 5                    met on the schematic
startup     slow_bcs       bias_startup_project      0.201663 us     at most 2                    met on the schematic
startup     fast_wcs       bias_startup              0.224821 us     at most 5                    met on the schematic
startup     fast_wcs       bias_startup_project      0.224821 us     at most 2                    met on the schematic
startup     fs_cold_3v6    bias_startup              0.0836453 us    at most 5                    met on the schematic
startup     fs_cold_3v6    bias_startup_project      0.0836453 us    at most 2                    met on the schematic
lsup        slow_cold_3v6  lsup_flips                1               at least 1                   met on the schematic
lsup        slow_cold_3v6  lsup_duty                 0.62722 ns      at most 2                    met on the schematic
lsup        slow_cold_3v6  lsup_delay                1.508802 ns     at most 10                   met on the schematic
lsup        slow_hot       lsup_flips                1               at least 1                   met on the schematic
lsup        slow_hot       lsup_duty                 0.37555 ns      at most 2                    met on the schematic
lsup        slow_hot       lsup_delay                1.396059 ns     at most 10                   met on the schematic
lsup        fast_hot_3v0   lsup_flips                1               at least 1                   met on the schematic
lsup        fast_hot_3v0   lsup_duty                 0.18289 ns      at most 2                    met on the schematic
lsup        fast_hot_3v0   lsup_delay                0.9874286 ns    at most 10                   met on the schematic
lsup        slow_bcs       lsup_flips                1               at least 1                   met on the schematic
lsup        slow_bcs       lsup_duty                 0.62869 ns      at most 2                    met on the schematic
lsup        slow_bcs       lsup_delay                1.509776 ns     at most 10                   met on the schematic
lsup        fast_wcs       lsup_flips                1               at least 1                   met on the schematic
lsup        fast_wcs       lsup_duty                 0.18289 ns      at most 2                    met on the schematic
lsup        fast_wcs       lsup_delay                0.9874286 ns    at most 10                   met on the schematic
lsup        fs_cold_3v6    lsup_flips                1               at least 1                   met on the schematic
lsup        fs_cold_3v6    lsup_duty                 0.50795 ns      at most 2                    met on the schematic
lsup        fs_cold_3v6    lsup_delay                1.257184 ns     at most 10                   met on the schematic
powerdown   slow_cold_3v6  powerdown_current         0.004860618 uA  at most 2                    met on the schematic
powerdown   slow_hot       powerdown_current         0.02202251 uA   at most 2                    met on the schematic
powerdown   fast_hot_3v0   powerdown_current         0.4675012 uA    at most 2                    met on the schematic
powerdown   slow_bcs       powerdown_current         0.004165827 uA  at most 2                    met on the schematic
powerdown   fast_wcs       powerdown_current         0.5635147 uA    at most 2                    met on the schematic
powerdown   fs_cold_3v6    powerdown_current         0.008626755 uA  at most 2                    met on the schematic
wakeup      slow_cold_3v6  active_power              1.94526 mW      at most 4                    met on the schematic
wakeup      slow_cold_3v6  valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      slow_cold_3v6  valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      slow_cold_3v6  corrected_mean_tt         0.300693        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_cold_3v6  corrected_mean            0.300693        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_cold_3v6  model_agreement                                                        not measured
wakeup      slow_cold_3v6  decision_before_feedback  4.15966 ns      at least 1                   met on the schematic
wakeup      slow_cold_3v6  int1_state_at_release     6.04197 mV      at most 10                   met on the schematic
wakeup      slow_cold_3v6  int2_state_at_release     9.00694 mV      at most 10                   met on the schematic
wakeup      slow_cold_3v6  vcm_at_release            3.92482 mV      at most 1                    missed on the schematic
wakeup      slow_cold_3v6  phase_width               91.696 ns       at least 90                  met on the schematic
wakeup      slow_hot       active_power              2.16075 mW      at most 4                    met on the schematic
wakeup      slow_hot       valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      slow_hot       valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      slow_hot       corrected_mean_tt         0.300686        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_hot       corrected_mean            0.300686        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_hot       model_agreement                                                        not measured
wakeup      slow_hot       decision_before_feedback  5.02299 ns      at least 1                   met on the schematic
wakeup      slow_hot       int1_state_at_release     14.0556 mV      at most 10                   missed on the schematic
wakeup      slow_hot       int2_state_at_release     17.424 mV       at most 10                   missed on the schematic
wakeup      slow_hot       vcm_at_release            8.37403 mV      at most 1                    missed on the schematic
wakeup      slow_hot       phase_width               91.3423 ns      at least 90                  met on the schematic
wakeup      fast_hot_3v0   active_power              2.82518 mW      at most 4                    met on the schematic
wakeup      fast_hot_3v0   valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      fast_hot_3v0   valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      fast_hot_3v0   corrected_mean_tt         0.300771        at least 0.28, at most 0.32  met on the schematic
wakeup      fast_hot_3v0   corrected_mean            0.300771        at least 0.28, at most 0.32  met on the schematic
wakeup      fast_hot_3v0   model_agreement                                                        not measured
wakeup      fast_hot_3v0   decision_before_feedback  3.70221 ns      at least 1                   met on the schematic
wakeup      fast_hot_3v0   int1_state_at_release     13.5601 mV      at most 10                   missed on the schematic
wakeup      fast_hot_3v0   int2_state_at_release     17.242 mV       at most 10                   missed on the schematic
wakeup      fast_hot_3v0   vcm_at_release            6.66638 mV      at most 1                    missed on the schematic
wakeup      fast_hot_3v0   phase_width               93.2302 ns      at least 90                  met on the schematic
wakeup      slow_bcs       active_power              2.07507 mW      at most 4                    met on the schematic
wakeup      slow_bcs       valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      slow_bcs       valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      slow_bcs       corrected_mean_tt         0.300774        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_bcs       corrected_mean            0.300774        at least 0.28, at most 0.32  met on the schematic
wakeup      slow_bcs       model_agreement                                                        not measured
wakeup      slow_bcs       decision_before_feedback  3.59382 ns      at least 1                   met on the schematic
wakeup      slow_bcs       int1_state_at_release     9.99699 mV      at most 10                   met on the schematic
wakeup      slow_bcs       int2_state_at_release     12.9014 mV      at most 10                   missed on the schematic
wakeup      slow_bcs       vcm_at_release            4.81539 mV      at most 1                    missed on the schematic
wakeup      slow_bcs       phase_width               92.8687 ns      at least 90                  met on the schematic
wakeup      fast_wcs       active_power              2.56351 mW      at most 4                    met on the schematic
wakeup      fast_wcs       valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      fast_wcs       valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      fast_wcs       corrected_mean_tt         0.300734        at least 0.28, at most 0.32  met on the schematic
wakeup      fast_wcs       corrected_mean            0.300734        at least 0.28, at most 0.32  met on the schematic
wakeup      fast_wcs       model_agreement                                                        not measured
wakeup      fast_wcs       decision_before_feedback  4.21277 ns      at least 1                   met on the schematic
wakeup      fast_wcs       int1_state_at_release     25.929 mV       at most 10                   missed on the schematic
wakeup      fast_wcs       int2_state_at_release     28.931 mV       at most 10                   missed on the schematic
wakeup      fast_wcs       vcm_at_release            16.7947 mV      at most 1                    missed on the schematic
wakeup      fast_wcs       phase_width               92.2567 ns      at least 90                  met on the schematic
wakeup      fs_cold_3v6    active_power              2.51057 mW      at most 4                    met on the schematic
wakeup      fs_cold_3v6    valid_time                6.53182 us      at most 20                   met on the schematic
wakeup      fs_cold_3v6    valid_time_stretch        6.53182 us      at most 10                   met on the schematic
wakeup      fs_cold_3v6    corrected_mean_tt         0.300993        at least 0.28, at most 0.32  met on the schematic
wakeup      fs_cold_3v6    corrected_mean            0.300993        at least 0.28, at most 0.32  met on the schematic
wakeup      fs_cold_3v6    model_agreement                                                        not measured
wakeup      fs_cold_3v6    decision_before_feedback  3.23236 ns      at least 1                   met on the schematic
wakeup      fs_cold_3v6    int1_state_at_release     10.3837 mV      at most 10                   missed on the schematic
wakeup      fs_cold_3v6    int2_state_at_release     12.5801 mV      at most 10                   missed on the schematic
wakeup      fs_cold_3v6    vcm_at_release            5.64899 mV      at most 1                    missed on the schematic
wakeup      fs_cold_3v6    phase_width               93.4967 ns      at least 90                  met on the schematic
==========  =============  ========================  ==============  ===========================  =======================

3 Other figures
===============

Every figure with a unit that the same runs print is listed below, including
those held to a row.

==========  =============  ========================================================================================================================================================================================================================================================================================================================================
bench       crossing       figures
==========  =============  ========================================================================================================================================================================================================================================================================================================================================
ota1        slow_cold_3v6  gain_db 63.923, gm_us 738.32, idd_ua 407.09, pm_phi1_deg 84.918, pm_phi2_deg 96.512, pm_reset_deg 83.536, pm_deg 83.536, ugf_mhz 74.129, ugf_phi1_mhz 106.4, ugf_reset_mhz 107.86
ota1        slow_hot       gain_db 63.895, gm_us 497.99, idd_ua 313.67, pm_phi1_deg 87.865, pm_phi2_deg 99.116, pm_reset_deg 86.047, pm_deg 86.047, ugf_mhz 50.074, ugf_phi1_mhz 72.208, ugf_reset_mhz 72.122
ota1        fast_hot_3v0   gain_db 64.33, gm_us 602.57, idd_ua 397.43, pm_phi1_deg 84.852, pm_phi2_deg 95.62, pm_reset_deg 82.946, pm_deg 82.946, ugf_mhz 66.674, ugf_phi1_mhz 96.552, ugf_reset_mhz 96.731
ota1        slow_bcs       gain_db 63.343, gm_us 704.07, idd_ua 377.04, pm_phi1_deg 84.92, pm_phi2_deg 97.093, pm_reset_deg 82.986, pm_deg 82.986, ugf_mhz 77.446, ugf_phi1_mhz 112.56, ugf_reset_mhz 113.55
ota1        fast_wcs       gain_db 65.069, gm_us 625.45, idd_ua 421.14, pm_phi1_deg 85.409, pm_phi2_deg 95.515, pm_reset_deg 83.971, pm_deg 83.971, ugf_mhz 62.084, ugf_phi1_mhz 89.113, ugf_reset_mhz 90.03
ota1        fs_cold_3v6    gain_db 63.966, gm_us 850.43, idd_ua 506.26, pm_phi1_deg 83.357, pm_phi2_deg 94.591, pm_reset_deg 81.758, pm_deg 81.758, ugf_mhz 94.936, ugf_phi1_mhz 135.96, ugf_reset_mhz 138.23
ota2        slow_cold_3v6  gain_db 66.392, gm_us 283.56, idd_ua 154.78, pm_phi1_deg 78.19, pm_phi2_deg 98.186, pm_reset_deg 76.595, pm_deg 76.595, ugf_mhz 17.439, ugf_phi1_mhz 105.08, ugf_reset_mhz 110.28
ota2        fast_hot_3v0   gain_db 66.843, gm_us 226.32, idd_ua 150.73, pm_phi1_deg 78.727, pm_phi2_deg 97.192, pm_reset_deg 76.375, pm_deg 76.375, ugf_mhz 15.071, ugf_phi1_mhz 85.173, ugf_reset_mhz 91.062
ota2        slow_bcs       gain_db 66.142, gm_us 270.23, idd_ua 143.3, pm_phi1_deg 77.988, pm_phi2_deg 101.44, pm_reset_deg 75.767, pm_deg 75.767, ugf_mhz 17.479, ugf_phi1_mhz 102.9, ugf_reset_mhz 109.22
ota2        fast_wcs       gain_db 67.164, gm_us 235.2, idd_ua 159.76, pm_phi1_deg 78.68, pm_phi2_deg 95.547, pm_reset_deg 77.08, pm_deg 77.08, ugf_mhz 14.632, ugf_phi1_mhz 87.355, ugf_reset_mhz 90.507
ota2        fs_cold_3v6    gain_db 66.134, gm_us 327.22, idd_ua 192.43, pm_phi1_deg 77.57, pm_phi2_deg 97.179, pm_reset_deg 75.674, pm_deg 75.674, ugf_mhz 21.783, ugf_phi1_mhz 124.69, ugf_reset_mhz 133.11
ota2_range  slow_cold_3v6  range_v 1.1016, range_pos_v 1.1751, range_neg_v 1.1016
ota2_range  slow_hot       range_v 1.0543, range_pos_v 1.0548, range_neg_v 1.0543
ota2_range  fast_hot_3v0   range_v 1.0386, range_pos_v 1.0398, range_neg_v 1.0386
ota2_range  slow_bcs       range_v 1.1144, range_pos_v 1.1149, range_neg_v 1.1144
ota2_range  fast_wcs       range_v 1.0146, range_pos_v 1.0161, range_neg_v 1.0146
ota2_range  fs_cold_3v6    range_v 1.1024, range_pos_v 1.1049, range_neg_v 1.1024
cmfb1       slow_cold_3v6  recover_phi1_ns 26.449, recover_phi2_ns 8.8057, recover_ns 26.449, left_mv 0.0048408, ref_phi1_v 1.5539, ref_phi2_v 1.4856, kick_mv 96.816
cmfb1       slow_hot       recover_phi1_ns 38.821, recover_phi2_ns 12.725, recover_ns 38.821, left_mv 0.0067311, ref_phi1_v 1.5317, ref_phi2_v 1.4859, kick_mv 111.79
cmfb1       fast_hot_3v0   recover_phi1_ns 35.766, recover_phi2_ns 11.263, recover_ns 35.766, left_mv 0.012597, ref_phi1_v 1.5508, ref_phi2_v 1.4856, kick_mv 111.83
cmfb1       slow_bcs       recover_phi1_ns 29.823, recover_phi2_ns 9.2858, recover_ns 29.823, left_mv 0.014723, ref_phi1_v 1.5402, ref_phi2_v 1.4864, kick_mv 108.91
cmfb1       fast_wcs       recover_phi1_ns 32.13, recover_phi2_ns 10.83, recover_ns 32.13, left_mv 0.0068296, ref_phi1_v 1.5641, ref_phi2_v 1.4849, kick_mv 101.09
cmfb1       fs_cold_3v6    recover_phi1_ns 24.67, recover_phi2_ns 7.8557, recover_ns 24.67, left_mv 0.0027143, ref_phi1_v 1.5772, ref_phi2_v 1.484, kick_mv 102.42
cmfb2       slow_cold_3v6  recover_phi1_ns 6.23, recover_phi2_ns 10.963, recover_ns 10.963, left_mv 0.0075872, ref_phi1_v 1.5572, ref_phi2_v 1.4888, kick_mv 137.29
cmfb2       slow_hot       recover_phi1_ns 9.733, recover_phi2_ns 9.5977, recover_ns 9.733, left_mv 0.00090908, ref_phi1_v 1.5358, ref_phi2_v 1.4876, kick_mv 149.37
cmfb2       fast_hot_3v0   recover_phi1_ns 9.079, recover_phi2_ns 8.0198, recover_ns 9.079, left_mv 0.00026488, ref_phi1_v 1.5539, ref_phi2_v 1.4852, kick_mv 150.48
cmfb2       slow_bcs       recover_phi1_ns 7.128, recover_phi2_ns 11.716, recover_ns 11.716, left_mv 0.021428, ref_phi1_v 1.5441, ref_phi2_v 1.4881, kick_mv 142.61
cmfb2       fast_wcs       recover_phi1_ns 8.005, recover_phi2_ns 7.8877, recover_ns 8.005, left_mv 0.0052678, ref_phi1_v 1.5651, ref_phi2_v 1.4852, kick_mv 146.2
cmfb2       fs_cold_3v6    recover_phi1_ns 5.925, recover_phi2_ns 9.5068, recover_ns 9.5068, left_mv 0.011814, ref_phi1_v 1.5805, ref_phi2_v 1.4866, kick_mv 137.26
settle      slow_cold_3v6  settle_ns 28.655, step_v 0.80364, ref_v 0.79921
settle      slow_hot       settle_ns 42.036, step_v 0.80362, ref_v 0.79927
settle      fast_hot_3v0   settle_ns 29.039, step_v 0.80472, ref_v 0.79925
settle      slow_bcs       settle_ns 27.212, step_v 0.80455, ref_v 0.79921
settle      fast_wcs       settle_ns 31.383, step_v 0.80382, ref_v 0.79931
settle      fs_cold_3v6    settle_ns 20.796, step_v 0.80471, ref_v 0.79923
startup     slow_cold_3v6  start_us 0.16279, start_pd_us 0.16279, start_ramp_us 0.16042, ib_ua 7.912, vcm_v 1.4986, ipd_na 4.7784e-05, iq_ua 46.469
startup     slow_hot       start_us 0.3145, start_pd_us 0.3145, start_ramp_us 0.31234, ib_ua 11.169, vcm_v 1.499, ipd_na 0.12539, iq_ua 58.843
startup     fast_hot_3v0   start_us 0.28432, start_pd_us 0.28369, start_ramp_us 0.28432, ib_ua 14.814, vcm_v 1.4992, ipd_na 0.75711, iq_ua 76.524
startup     slow_bcs       start_us 0.20166, start_pd_us 0.20166, start_ramp_us 0.20072, ib_ua 10.726, vcm_v 1.4988, ipd_na 2.7871e-05, iq_ua 60.728
startup     fast_wcs       start_us 0.22482, start_pd_us 0.22481, start_ramp_us 0.22482, ib_ua 10.67, vcm_v 1.499, ipd_na 1.1684, iq_ua 56.962
startup     fs_cold_3v6    start_us 0.083645, start_pd_us 0.083645, start_ramp_us 0.071697, ib_ua 10.453, vcm_v 1.4984, ipd_na 0.00023957, iq_ua 59.777
lsup        slow_cold_3v6  dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.4979, duty_ns 0.49491, lspd_ua 0.00020266; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.5088, duty_ns 0.62722, lspd_ua 0.00023656; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.96378, duty_ns 0.07412, lspd_ua 0.00020266; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95181, duty_ns 0.19754, lspd_ua 0.00023656
lsup        slow_hot       dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.3961, duty_ns 0.27594, lspd_ua 0.00048464; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.3896, duty_ns 0.37555, lspd_ua 0.00058835; dvdd=1.32 vdd=3.0: flips 1, delay_ns 1.0244, duty_ns 0.01411, lspd_ua 0.00048465; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.99793, duty_ns 0.11858, lspd_ua 0.00058835
lsup        fast_hot_3v0   dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.98743, duty_ns 0.12565, lspd_ua 0.0018645; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.97319, duty_ns 0.18289, lspd_ua 0.002347; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.78769, duty_ns 0.01301, lspd_ua 0.0018645; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.76361, duty_ns 0.0752, lspd_ua 0.002347
lsup        slow_bcs       dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.4979, duty_ns 0.49491, lspd_ua 0.00020267; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.5098, duty_ns 0.62869, lspd_ua 0.00023657; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.96378, duty_ns 0.07412, lspd_ua 0.00020267; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.95181, duty_ns 0.19754, lspd_ua 0.00023657
lsup        fast_wcs       dvdd=1.08 vdd=3.0: flips 1, delay_ns 0.98743, duty_ns 0.12565, lspd_ua 0.0018645; dvdd=1.08 vdd=3.6: flips 1, delay_ns 0.97319, duty_ns 0.18289, lspd_ua 0.002347; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.78769, duty_ns 0.01301, lspd_ua 0.0018645; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.76363, duty_ns 0.07544, lspd_ua 0.002347
lsup        fs_cold_3v6    dvdd=1.08 vdd=3.0: flips 1, delay_ns 1.2537, duty_ns 0.40066, lspd_ua 0.00046694; dvdd=1.08 vdd=3.6: flips 1, delay_ns 1.2572, duty_ns 0.50795, lspd_ua 0.00065874; dvdd=1.32 vdd=3.0: flips 1, delay_ns 0.86097, duty_ns 0.10486, lspd_ua 0.00046693; dvdd=1.32 vdd=3.6: flips 1, delay_ns 0.84841, duty_ns 0.20788, lspd_ua 0.00065874
comparator  slow_cold_3v6  resolve_ns 0.86122, hyst_mv 0.20288, offset_mv -0.10001, idd_ua 39.017
comparator  slow_hot       resolve_ns 1.5052, hyst_mv 0.20433, offset_mv -0.099995, idd_ua 37.546
comparator  fast_hot_3v0   resolve_ns 1.2277, hyst_mv 0.20372, offset_mv -0.099992, idd_ua 47.528
comparator  slow_bcs       resolve_ns 1.0319, hyst_mv 0.20327, offset_mv -0.1, idd_ua 44.491
comparator  fast_wcs       resolve_ns 1.0088, hyst_mv 0.20321, offset_mv -0.10001, idd_ua 41.097
comparator  fs_cold_3v6    resolve_ns 0.73809, hyst_mv 0.20264, offset_mv -0.1, idd_ua 48.421
clkgen      slow_cold_3v6  gap_ns 3.81, phase_ns 91.52, delay_d_ns 1.7876, delay_d2_ns 1.7968, skew_ns -0.1654, first_phase_ns 92.586, stopped 1, sel_rise_ns 0.64761, sel_fall_ns 0.85129, sel_overlap 0
clkgen      slow_hot       gap_ns 4.4153, phase_ns 91.062, delay_d_ns 2.0318, delay_d2_ns 2.0436, skew_ns -0.22528, first_phase_ns 91.342, stopped 1, sel_rise_ns 0.99789, sel_fall_ns 1.1938, sel_overlap 0
clkgen      fast_hot_3v0   gap_ns 3.1674, phase_ns 93.031, delay_d_ns 1.4446, delay_d2_ns 1.4546, skew_ns -0.20053, first_phase_ns 93.046, stopped 1, sel_rise_ns 0.76102, sel_fall_ns 0.94322, sel_overlap 0
clkgen      slow_bcs       gap_ns 3.1832, phase_ns 92.669, delay_d_ns 1.408, delay_d2_ns 1.4176, skew_ns -0.17053, first_phase_ns 93.449, stopped 1, sel_rise_ns 0.74719, sel_fall_ns 0.94007, sel_overlap 0
clkgen      fast_wcs       gap_ns 3.7543, phase_ns 92.057, delay_d_ns 1.8114, delay_d2_ns 1.8209, skew_ns -0.18483, first_phase_ns 92.057, stopped 1, sel_rise_ns 0.64156, sel_fall_ns 0.82655, sel_overlap 0
clkgen      fs_cold_3v6    gap_ns 2.9196, phase_ns 93.265, delay_d_ns 1.3409, delay_d2_ns 1.3486, skew_ns -0.12763, first_phase_ns 93.517, stopped 1, sel_rise_ns 0.56, sel_fall_ns 0.73601, sel_overlap 0
powerdown   slow_cold_3v6  valid_v 4.9266e-08, ipd_ua 0.0048606, avdd_ua 0.0041412, dvdd_ua 0.0007074, ref_ua 6.0301e-06, pins_ua 6.0066e-06
powerdown   slow_hot       valid_v 3.0182e-07, ipd_ua 0.022023, avdd_ua 0.010234, dvdd_ua 0.011663, ref_ua 0.00010891, pins_ua 1.7139e-05
powerdown   fast_hot_3v0   valid_v 9.6416e-06, ipd_ua 0.4675, avdd_ua 0.0233, dvdd_ua 0.4436, ref_ua 0.00056985, pins_ua 3.0289e-05
powerdown   slow_bcs       valid_v 4.9023e-08, ipd_ua 0.0041658, avdd_ua 0.0034369, dvdd_ua 0.00071688, ref_ua 6.0304e-06, pins_ua 6.0067e-06
powerdown   fast_wcs       valid_v 9.3314e-06, ipd_ua 0.56351, avdd_ua 0.029178, dvdd_ua 0.53361, ref_ua 0.00067509, pins_ua 5.5401e-05
powerdown   fs_cold_3v6    valid_v 8.3149e-08, ipd_ua 0.0086268, avdd_ua 0.0041479, dvdd_ua 0.0044669, ref_ua 6.0261e-06, pins_ua 6.0054e-06
wakeup      slow_cold_3v6  valid_us 6.5318, cmean 0.30069, active_mw 1.9453, min_phase_ns 91.696, q_after_phi2d_ns 4.1597, y1_cm_error_mv 6.042, y2_cm_error_mv 9.0069, vcm_error_mv 3.9248, y1_cm_pd_v 0.083231, y2_cm_pd_v 0.10019, pd_shifted_min_v 3.5989
wakeup      slow_hot       valid_us 6.5318, cmean 0.30069, active_mw 2.1608, min_phase_ns 91.342, q_after_phi2d_ns 5.023, y1_cm_error_mv 14.056, y2_cm_error_mv 17.424, vcm_error_mv 8.374, y1_cm_pd_v 2.0098, y2_cm_pd_v 1.9452, pd_shifted_min_v 2.9989
wakeup      fast_hot_3v0   valid_us 6.5318, cmean 0.30077, active_mw 2.8252, min_phase_ns 93.23, q_after_phi2d_ns 3.7022, y1_cm_error_mv 13.56, y2_cm_error_mv 17.242, vcm_error_mv 6.6664, y1_cm_pd_v 2.8272, y2_cm_pd_v 2.793, pd_shifted_min_v 2.9985
wakeup      slow_bcs       valid_us 6.5318, cmean 0.30077, active_mw 2.0751, min_phase_ns 92.869, q_after_phi2d_ns 3.5938, y1_cm_error_mv 9.997, y2_cm_error_mv 12.901, vcm_error_mv 4.8154, y1_cm_pd_v 0.066205, y2_cm_pd_v 0.079458, pd_shifted_min_v 2.9992
wakeup      fast_wcs       valid_us 6.5318, cmean 0.30073, active_mw 2.5635, min_phase_ns 92.257, q_after_phi2d_ns 4.2128, y1_cm_error_mv 25.929, y2_cm_error_mv 28.931, vcm_error_mv 16.795, y1_cm_pd_v 3.4, y2_cm_pd_v 3.3648, pd_shifted_min_v 3.5981
wakeup      fs_cold_3v6    valid_us 6.5318, cmean 0.30099, active_mw 2.5106, min_phase_ns 93.497, q_after_phi2d_ns 3.2324, y1_cm_error_mv 10.384, y2_cm_error_mv 12.58, vcm_error_mv 5.649, y1_cm_pd_v 0.1355, y2_cm_pd_v 0.17475, pd_shifted_min_v 3.5988
==========  =============  ========================================================================================================================================================================================================================================================================================================================================

4 Runs that failed or were not run
==================================

The runs below gave no figure, ended with an error or are not run yet.

=====  ========  =============  =========================================================================================================================================
bench  crossing  state          reason
=====  ========  =============  =========================================================================================================================================
ota2   slow_hot  exit status 1  ngspice: Error: no assignment found., Error:  pm_1 equals what?. and 5 more; see build/crossings/ota2/slow_hot/spec/ota2/slow_hot/run.log
=====  ========  =============  =========================================================================================================================================

This page was written by ``make crossings`` from the logs in
``build/crossings``.
