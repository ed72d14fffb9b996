.. ----------------------------------------------------------------------------
.. crossings.rst  corner crossings outside CI
.. ----------------------------------------------------------------------------

================
Corner crossings
================

1 Crossings
===========

Each block's bench and the whole-circuit wake-up are run once, outside CI, at
the crossings that the supply, temperature and process ranges allow. Every
figure is from the schematic. The crossings are listed below.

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
here as well. The runs gave 72 verdicts: 69 met, 0 missed and 3 without a
value.

=========  =============  ====================  ==============  ===========  ====================
bench      crossing       row                   figure          limit        verdict
=========  =============  ====================  ==============  ===========  ====================
ota1       slow_cold_3v6  ota1_gain             63.92432 dB     at least 60  met on the schematic
ota1       slow_cold_3v6  ota1_phase_margin     83.3436 deg     at least 60  met on the schematic
ota1       slow_hot       ota1_gain             63.89435 dB     at least 60  met on the schematic
ota1       slow_hot       ota1_phase_margin     85.9342 deg     at least 60  met on the schematic
ota1       fast_hot_3v0   ota1_gain             64.32973 dB     at least 60  met on the schematic
ota1       fast_hot_3v0   ota1_phase_margin     82.7215 deg     at least 60  met on the schematic
ota1       slow_bcs       ota1_gain             63.34284 dB     at least 60  met on the schematic
ota1       slow_bcs       ota1_phase_margin     82.781 deg      at least 60  met on the schematic
ota1       fast_wcs       ota1_gain             65.06915 dB     at least 60  met on the schematic
ota1       fast_wcs       ota1_phase_margin     83.7648 deg     at least 60  met on the schematic
ota1       fs_cold_3v6    ota1_gain                                          not measured
ota1       fs_cold_3v6    ota1_phase_margin                                  not measured
ota2       slow_cold_3v6  ota2_phase_margin                                  not measured
ota2       slow_hot       ota2_phase_margin     76.8218 deg     at least 45  met on the schematic
ota2       fast_hot_3v0   ota2_phase_margin     75.7159 deg     at least 45  met on the schematic
ota2       slow_bcs       ota2_phase_margin     75.0309 deg     at least 45  met on the schematic
ota2       fast_wcs       ota2_phase_margin     76.4423 deg     at least 45  met on the schematic
ota2       fs_cold_3v6    ota2_phase_margin     74.9062 deg     at least 45  met on the schematic
cmfb1      slow_cold_3v6  cmfb1_recovery        54.452 ns       at most 90   met on the schematic
cmfb1      slow_hot       cmfb1_recovery        64.898 ns       at most 90   met on the schematic
cmfb1      fast_hot_3v0   cmfb1_recovery        61.479 ns       at most 90   met on the schematic
cmfb1      slow_bcs       cmfb1_recovery        50.113 ns       at most 90   met on the schematic
cmfb1      fast_wcs       cmfb1_recovery        65.615 ns       at most 90   met on the schematic
cmfb1      fs_cold_3v6    cmfb1_recovery        47.938 ns       at most 90   met on the schematic
cmfb2      slow_cold_3v6  cmfb2_recovery        39.755 ns       at most 90   met on the schematic
cmfb2      slow_hot       cmfb2_recovery        54.142 ns       at most 90   met on the schematic
cmfb2      fast_hot_3v0   cmfb2_recovery        45.907 ns       at most 90   met on the schematic
cmfb2      slow_bcs       cmfb2_recovery        34.828 ns       at most 90   met on the schematic
cmfb2      fast_wcs       cmfb2_recovery        51.833 ns       at most 90   met on the schematic
cmfb2      fs_cold_3v6    cmfb2_recovery        32.22 ns        at most 90   met on the schematic
settle     slow_cold_3v6  int1_settling         20.65445 ns     at most 90   met on the schematic
settle     slow_hot       int1_settling         29.32975 ns     at most 90   met on the schematic
settle     fast_hot_3v0   int1_settling         19.66615 ns     at most 90   met on the schematic
settle     slow_bcs       int1_settling         18.90495 ns     at most 90   met on the schematic
settle     fast_wcs       int1_settling         21.96995 ns     at most 90   met on the schematic
settle     fs_cold_3v6    int1_settling         14.45875 ns     at most 90   met on the schematic
startup    slow_cold_3v6  bias_startup          0.162793 us     at most 5    met on the schematic
startup    slow_cold_3v6  bias_startup_project  0.162793 us     at most 2    met on the schematic
startup    slow_hot       bias_startup          0.314495 us     at most 5    met on the schematic
startup    slow_hot       bias_startup_project  0.314495 us     at most 2    met on the schematic
startup    fast_hot_3v0   bias_startup          0.284324 us     at most 5    met on the schematic
startup    fast_hot_3v0   bias_startup_project  0.284324 us     at most 2    met on the schematic
startup    slow_bcs       bias_startup          0.201663 us     at most 5    met on the schematic
startup    slow_bcs       bias_startup_project  0.201663 us     at most 2    met on the schematic
startup    fast_wcs       bias_startup          0.224821 us     at most 5    met on the schematic
startup    fast_wcs       bias_startup_project  0.224821 us     at most 2    met on the schematic
startup    fs_cold_3v6    bias_startup          0.0836453 us    at most 5    met on the schematic
startup    fs_cold_3v6    bias_startup_project  0.0836453 us    at most 2    met on the schematic
lsup       slow_cold_3v6  lsup_flips            1               at least 1   met on the schematic
lsup       slow_cold_3v6  lsup_duty             0.62722 ns      at most 2    met on the schematic
lsup       slow_cold_3v6  lsup_delay            1.508802 ns     at most 10   met on the schematic
lsup       slow_hot       lsup_flips            1               at least 1   met on the schematic
lsup       slow_hot       lsup_duty             0.37555 ns      at most 2    met on the schematic
lsup       slow_hot       lsup_delay            1.396059 ns     at most 10   met on the schematic
lsup       fast_hot_3v0   lsup_flips            1               at least 1   met on the schematic
lsup       fast_hot_3v0   lsup_duty             0.18289 ns      at most 2    met on the schematic
lsup       fast_hot_3v0   lsup_delay            0.9874286 ns    at most 10   met on the schematic
lsup       slow_bcs       lsup_flips            1               at least 1   met on the schematic
lsup       slow_bcs       lsup_duty             0.62869 ns      at most 2    met on the schematic
lsup       slow_bcs       lsup_delay            1.509776 ns     at most 10   met on the schematic
lsup       fast_wcs       lsup_flips            1               at least 1   met on the schematic
lsup       fast_wcs       lsup_duty             0.18289 ns      at most 2    met on the schematic
lsup       fast_wcs       lsup_delay            0.9874286 ns    at most 10   met on the schematic
lsup       fs_cold_3v6    lsup_flips            1               at least 1   met on the schematic
lsup       fs_cold_3v6    lsup_duty             0.50795 ns      at most 2    met on the schematic
lsup       fs_cold_3v6    lsup_delay            1.257184 ns     at most 10   met on the schematic
powerdown  slow_cold_3v6  powerdown_current     0.004871214 uA  at most 2    met on the schematic
powerdown  slow_hot       powerdown_current     0.0221497 uA    at most 2    met on the schematic
powerdown  fast_hot_3v0   powerdown_current     0.4772734 uA    at most 2    met on the schematic
powerdown  slow_bcs       powerdown_current     0.008387164 uA  at most 2    met on the schematic
powerdown  fast_wcs       powerdown_current     0.5811947 uA    at most 2    met on the schematic
powerdown  fs_cold_3v6    powerdown_current     0.008655254 uA  at most 2    met on the schematic
=========  =============  ====================  ==============  ===========  ====================

3 Other figures
===============

Every figure with a unit that the same runs print is listed below, including
those held to a row.

==========  =============  ========================================================================================================================================================================================================================================================================================================================================
bench       crossing       figures
==========  =============  ========================================================================================================================================================================================================================================================================================================================================
ota1        slow_cold_3v6  gain_db 63.924, gm_us 738.32, idd_ua 407.09, pm_phi1_deg 84.875, pm_phi2_deg 90.149, pm_reset_deg 83.344, pm_deg 83.344, ugf_mhz 102.11, ugf_phi1_mhz 108.55, ugf_reset_mhz 108.75
ota1        slow_hot       gain_db 63.894, gm_us 497.99, idd_ua 313.67, pm_phi1_deg 87.856, pm_phi2_deg 93.467, pm_reset_deg 85.934, pm_deg 85.934, ugf_mhz 70.223, ugf_phi1_mhz 73.702, ugf_reset_mhz 72.46
ota1        fast_hot_3v0   gain_db 64.33, gm_us 602.57, idd_ua 397.43, pm_phi1_deg 84.822, pm_phi2_deg 89.648, pm_reset_deg 82.722, pm_deg 82.722, ugf_mhz 93.609, ugf_phi1_mhz 97.33, ugf_reset_mhz 96.517
ota1        slow_bcs       gain_db 63.343, gm_us 704.07, idd_ua 377.04, pm_phi1_deg 84.887, pm_phi2_deg 90.973, pm_reset_deg 82.781, pm_deg 82.781, ugf_mhz 110.74, ugf_phi1_mhz 114.95, ugf_reset_mhz 114.07
ota1        fast_wcs       gain_db 65.069, gm_us 625.45, idd_ua 421.14, pm_phi1_deg 85.429, pm_phi2_deg 90.29, pm_reset_deg 83.765, pm_deg 83.765, ugf_mhz 86.048, ugf_phi1_mhz 90.727, ugf_reset_mhz 89.964
ota2        slow_hot       gain_db 66.705, gm_us 186.42, range_v 1.0771, idd_ua 119.03, pm_phi1_deg 78.095, pm_phi2_deg 88.994, pm_reset_deg 76.822, pm_deg 76.822, ugf_mhz 19.602, ugf_phi1_mhz 77.974, ugf_reset_mhz 76.175
ota2        fast_hot_3v0   gain_db 66.845, gm_us 226.32, range_v 1.0489, idd_ua 150.73, pm_phi1_deg 76.877, pm_phi2_deg 88.014, pm_reset_deg 75.716, pm_deg 75.716, ugf_mhz 26.109, ugf_phi1_mhz 97.808, ugf_reset_mhz 96.079
ota2        slow_bcs       gain_db 66.14, gm_us 270.23, range_v 1.1442, idd_ua 143.3, pm_phi1_deg 76.389, pm_phi2_deg 87.703, pm_reset_deg 75.031, pm_deg 75.031, ugf_mhz 32.847, ugf_phi1_mhz 116.78, ugf_reset_mhz 115.67
ota2        fast_wcs       gain_db 67.165, gm_us 235.2, range_v 1.3352, idd_ua 159.76, pm_phi1_deg 77.198, pm_phi2_deg 88.195, pm_reset_deg 76.442, pm_deg 76.442, ugf_mhz 24.607, ugf_phi1_mhz 98.048, ugf_reset_mhz 95.491
ota2        fs_cold_3v6    gain_db 66.133, gm_us 327.22, range_v 1.402, idd_ua 192.43, pm_phi1_deg 75.934, pm_phi2_deg 87.188, pm_reset_deg 74.906, pm_deg 74.906, ugf_mhz 40.846, ugf_phi1_mhz 141.36, ugf_reset_mhz 140.99
cmfb1       slow_cold_3v6  recover_phi1_ns 54.452, recover_phi2_ns 24.215, recover_ns 54.452, kick_mv 87.667
cmfb1       slow_hot       recover_phi1_ns 64.898, recover_phi2_ns 34.811, recover_ns 64.898, kick_mv 105.8
cmfb1       fast_hot_3v0   recover_phi1_ns 61.479, recover_phi2_ns 33.608, recover_ns 61.479, kick_mv 94.215
cmfb1       slow_bcs       recover_phi1_ns 50.113, recover_phi2_ns 22.194, recover_ns 50.113, kick_mv 101.6
cmfb1       fast_wcs       recover_phi1_ns 65.615, recover_phi2_ns 35.267, recover_ns 65.615, kick_mv 85.446
cmfb1       fs_cold_3v6    recover_phi1_ns 47.938, recover_phi2_ns 23.138, recover_ns 47.938, kick_mv 83.905
cmfb2       slow_cold_3v6  recover_phi1_ns 39.755, recover_phi2_ns 15.442, recover_ns 39.755, kick_mv 120.81
cmfb2       slow_hot       recover_phi1_ns 54.142, recover_phi2_ns 23.954, recover_ns 54.142, kick_mv 140.13
cmfb2       fast_hot_3v0   recover_phi1_ns 45.907, recover_phi2_ns 19.555, recover_ns 45.907, kick_mv 134.56
cmfb2       slow_bcs       recover_phi1_ns 34.828, recover_phi2_ns 16.521, recover_ns 34.828, kick_mv 131.85
cmfb2       fast_wcs       recover_phi1_ns 51.833, recover_phi2_ns 19.35, recover_ns 51.833, kick_mv 124.22
cmfb2       fs_cold_3v6    recover_phi1_ns 32.22, recover_phi2_ns 12.691, recover_ns 32.22, kick_mv 113.39
settle      slow_cold_3v6  settle_ns 20.654, step_v 0.79924
settle      slow_hot       settle_ns 29.33, step_v 0.79927
settle      fast_hot_3v0   settle_ns 19.666, step_v 0.79925
settle      slow_bcs       settle_ns 18.905, step_v 0.79926
settle      fast_wcs       settle_ns 21.97, step_v 0.79941
settle      fs_cold_3v6    settle_ns 14.459, step_v 0.79925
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
powerdown   slow_cold_3v6  valid_v 4.9265e-08, ipd_ua 0.0048712, avdd_ua 0.0041415, dvdd_ua 0.00071771, ref_ua 6.0298e-06, pins_ua 6.0065e-06
powerdown   slow_hot       valid_v 3.0181e-07, ipd_ua 0.02215, avdd_ua 0.010248, dvdd_ua 0.011788, ref_ua 9.8907e-05, pins_ua 1.475e-05
powerdown   fast_hot_3v0   valid_v 9.6416e-06, ipd_ua 0.47727, avdd_ua 0.023452, dvdd_ua 0.45314, ref_ua 0.00063792, pins_ua 4.5401e-05
powerdown   slow_bcs       valid_v 4.9023e-08, ipd_ua 0.0083872, avdd_ua 0.0073041, dvdd_ua 0.0010651, ref_ua 9.0162e-06, pins_ua 9.0003e-06
powerdown   fast_wcs       valid_v 9.3314e-06, ipd_ua 0.58119, avdd_ua 0.033841, dvdd_ua 0.54635, ref_ua 0.00090141, pins_ua 0.00010619
powerdown   fs_cold_3v6    valid_v 8.3147e-08, ipd_ua 0.0086553, avdd_ua 0.0041524, dvdd_ua 0.0044908, ref_ua 6.0122e-06, pins_ua 6.0021e-06
==========  =============  ========================================================================================================================================================================================================================================================================================================================================

4 Runs that failed or were not run
==================================

The runs below gave no figure, ended with an error or are not run yet.

======  =============  =============  ============================================================================================================
bench   crossing       state          reason
======  =============  =============  ============================================================================================================
ota1    fs_cold_3v6    exit status 1  ngspice: Error: no assignment found.; see build/crossings/ota1/fs_cold_3v6/spec/ota1/fs_cold_3v6/run.log
ota2    slow_cold_3v6  exit status 1  ngspice: Error: no assignment found.; see build/crossings/ota2/slow_cold_3v6/spec/ota2/slow_cold_3v6/run.log
wakeup  slow_cold_3v6  not run yet
wakeup  slow_hot       not run yet
wakeup  fast_hot_3v0   not run yet
wakeup  slow_bcs       not run yet
wakeup  fast_wcs       not run yet
wakeup  fs_cold_3v6    not run yet
======  =============  =============  ============================================================================================================

This page was written by ``make crossings-blocks`` from the logs in
``build/crossings``.
