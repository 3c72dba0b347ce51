Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges,
run by ``make crossings`` on commit cfdc465 (``signoff sim`` on
crossings/crossings.toml, which adds these corners to the sign-off
configuration), with the detector and OTA extracted from their layout and
the other blocks schematic. Figures and row verdicts are as signoff printed
them; a case that failed to run says so.

=====================  ===================  ==========================
crossing               corner               process, supply, temp, RC
=====================  ===================  ==========================
slow, cold, high VDD   ss_cold_high_vdd     ss, 1.98 V, 0 C, high
fast, hot, low VDD     ff_hot_low_vdd       ff, 1.62 V, 70 C, low
slow, low passives     ss_low_rc            ss, 1.62 V, 0 C, low
fast, high passives    ff_high_rc           ff, 1.98 V, 70 C, high
=====================  ===================  ==========================

Trim codes 00 and 11 run beside the nominal 01 wherever the bench's block
has trim, and ``startup`` runs at code 00 on both trims, since start-up
rests on the boost alone. ``headroom`` takes VREF from the bias block's
ladder at the corner (``vref_ladder=1``), where its sign-off row holds
VREF at 0.75 V, above the highest the ladder gives at any corner. It also runs
at codes 00 and 11 at the sign-off corners, whose row covers code 01 alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Settings
     - Figures
     - Rows
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=1
     - at_100hz = 5.7205, at_20khz = 27.784, peak_db = 27.785..27.785, fl_hz = 1271.6, fh_hz = 2.6049e+05, reject_db = 22.064, fl_khz = 1.2716, fh_khz = 260.49
     - baseband_rejection, met on the schematic: 22.0637 dB (at least 10) at ss_cold_high_vdd trim_ota=1.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=0
     - at_100hz = 8.8185, at_20khz = 27.775, peak_db = 27.781, fl_hz = 885.04, fh_hz = 2.5934e+05, reject_db = 18.957, fl_khz = 0.88504, fh_khz = 259.34
     - baseband_rejection, met on the schematic: 18.9567 dB (at least 10) at ss_cold_high_vdd trim_ota=0.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=3
     - at_100hz = 0.3524, at_20khz = 27.785, peak_db = 27.792..27.792, fl_hz = 2364.4, fh_hz = 2.6292e+05, reject_db = 27.432, fl_khz = 2.3644, fh_khz = 262.92
     - baseband_rejection, met on the schematic: 27.4323 dB (at least 10) at ss_cold_high_vdd trim_ota=3.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=1
     - fc_hz = 1247, phase_deg = -90.449, pm_deg = 89.551, fc_khz = 1.247
     - loop_phase_margin, met on the schematic: 89.5509 deg (at least 55) at ss_cold_high_vdd trim_ota=1.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=0
     - fc_hz = 870.75, phase_deg = -90.483, pm_deg = 89.517, fc_khz = 0.87075
     - loop_phase_margin, met on the schematic: 89.5167 deg (at least 55) at ss_cold_high_vdd trim_ota=0.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=3
     - fc_hz = 2322.9, phase_deg = -90.449, pm_deg = 89.551, fc_khz = 2.3229
     - loop_phase_margin, met on the schematic: 89.5506 deg (at least 55) at ss_cold_high_vdd trim_ota=3.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 721.59, tail_in_mv = 828.3, tail_q_mv = 721.59, tail_a_mv = 794.36, sat_mv = 378.92, out_low_mv = -88.209, out_high_mv = 261.78
     - gm_headroom, met on the schematic: 721.594 mV (at least 150) at ss_cold_high_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 831.04, tail_in_mv = 863.07, tail_q_mv = 848.73, tail_a_mv = 831.04, sat_mv = 425.34, out_low_mv = -67.412, out_high_mv = 172.16
     - gm_headroom, met on the schematic: 831.041 mV (at least 150) at ss_cold_high_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 499.82, tail_in_mv = 788.8, tail_q_mv = 499.82, tail_a_mv = 756.48, sat_mv = 242.32, out_low_mv = -120.8, out_high_mv = 434.24
     - gm_headroom, met on the schematic: 499.816 mV (at least 150) at ss_cold_high_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=1
     - f_unity = 612.87, ph_unity = -90.362, gain_db = 8.4296, f_low = 914.21, f_high = 1.4976e+05, pm_deg = 89.638, unity_khz = 0.61287, fc_khz = 11.701, flo_khz = 0.91421, fhi_khz = 149.76, q = 0.07861, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.6383 deg (at least 45) at ss_cold_high_vdd trim_bq=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=0
     - f_unity = 320.7, ph_unity = -90.349, gain_db = 6.2955..6.2955, f_low = 693.49, f_high = 1.1758e+05, pm_deg = 89.651, unity_khz = 0.3207, fc_khz = 9.0298, flo_khz = 0.69349, fhi_khz = 117.58, q = 0.077255, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.651 deg (at least 45) at ss_cold_high_vdd trim_bq=0.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=3
     - f_unity = 1164.9, ph_unity = -90.363, gain_db = 11.199..11.199, f_low = 1419.8, f_high = 1.6967e+05, pm_deg = 89.637, unity_khz = 1.1649, fc_khz = 15.521, flo_khz = 1.4198, fhi_khz = 169.67, q = 0.092249, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.6366 deg (at least 45) at ss_cold_high_vdd trim_bq=3.0
   * - comparator_delay
     - ss_cold_high_vdd
     - code 01
     - vdd_final = 1.98, v_rise = 0.66344, v_fall = 0.64997, vr = 0.6, t_rise = 2.1183e-05, t_fall = 4.051e-05, delay_rise_us = 1.1834, delay_fall_us = 0.51047
     - comparator_delay_rise, met on the schematic: 1.18337 us (at most 2) at ss_cold_high_vdd; comparator_delay_fall, met on the schematic: 0.51047 us (at most 2) at ss_cold_high_vdd
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=1
     - at_100hz = 10.612, at_20khz = 24.388, peak_db = 24.395..24.395, fl_hz = 479.07, fh_hz = 3.8127e+05, reject_db = 13.776, fl_khz = 0.47907, fh_khz = 381.27
     - baseband_rejection, met on the schematic: 13.7761 dB (at least 10) at ff_hot_low_vdd trim_ota=1.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=0
     - at_100hz = 13.582, at_20khz = 24.376, peak_db = 24.389..24.389, fl_hz = 332.68, fh_hz = 3.8065e+05, reject_db = 10.795, fl_khz = 0.33268, fh_khz = 380.65
     - baseband_rejection, met on the schematic: 10.7946 dB (at least 10) at ff_hot_low_vdd trim_ota=0.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=3
     - at_100hz = 5.1971, at_20khz = 24.405, peak_db = 24.405..24.405, fl_hz = 910.31, fh_hz = 3.8313e+05, reject_db = 19.208, fl_khz = 0.91031, fh_khz = 383.13
     - baseband_rejection, met on the schematic: 19.2077 dB (at least 10) at ff_hot_low_vdd trim_ota=3.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=1
     - fc_hz = 471.05, phase_deg = -89.917, pm_deg = 90.083, fc_khz = 0.47105
     - loop_phase_margin, met on the schematic: 90.0829 deg (at least 55) at ff_hot_low_vdd trim_ota=1.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=0
     - fc_hz = 326.38, phase_deg = -89.672, pm_deg = 90.328, fc_khz = 0.32638
     - loop_phase_margin, met on the schematic: 90.3284 deg (at least 55) at ff_hot_low_vdd trim_ota=0.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=3
     - fc_hz = 894.26, phase_deg = -90.178, pm_deg = 89.822, fc_khz = 0.89426
     - loop_phase_margin, met on the schematic: 89.8219 deg (at least 55) at ff_hot_low_vdd trim_ota=3.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 816.92, tail_in_mv = 893.77, tail_q_mv = 816.92, tail_a_mv = 859.26, sat_mv = 73.588, out_low_mv = -79.026, out_high_mv = 224.03
     - gm_headroom, met on the schematic: 816.925 mV (at least 150) at ff_hot_low_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 904.25, tail_in_mv = 932.59, tail_q_mv = 941.29, tail_a_mv = 904.25, sat_mv = 100.97, out_low_mv = -73.494, out_high_mv = 119.69
     - gm_headroom, met on the schematic: 904.253 mV (at least 150) at ff_hot_low_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 567.2, tail_in_mv = 844.66, tail_q_mv = 567.2, tail_a_mv = 814.88, sat_mv = 18.305, out_low_mv = -62.865, out_high_mv = 438.04
     - gm_headroom, met on the schematic: 567.201 mV (at least 150) at ff_hot_low_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=1
     - f_unity = 627.02, ph_unity = -90.077, gain_db = 7.5304..7.5304, f_low = 1233.7, f_high = 1.769e+05, pm_deg = 89.923, unity_khz = 0.62702, fc_khz = 14.773, flo_khz = 1.2337, fhi_khz = 176.9, q = 0.084095, vref_v = 0.53621
     - biquad_stability, met on the schematic: 89.9229 deg (at least 45) at ff_hot_low_vdd trim_bq=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=0
     - f_unity = 359.55, ph_unity = -89.595, gain_db = 5.3461..5.3461, f_low = 5375, f_high = 1.3161e+05, pm_deg = 90.405, unity_khz = 0.35955, fc_khz = 26.597, flo_khz = 5.375, fhi_khz = 131.61, q = 0.21069, vref_v = 0.53621
     - biquad_stability, met on the schematic: 90.4046 deg (at least 45) at ff_hot_low_vdd trim_bq=0.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=3
     - f_unity = 99.012, ph_unity = -82.016, gain_db = 9.6517..9.6517, f_low = 110.15, f_high = 1.8552e+05, pm_deg = 97.984, unity_khz = 0.099012, fc_khz = 4.5206, flo_khz = 0.11015, fhi_khz = 185.52, q = 0.024381, vref_v = 0.53621
     - biquad_stability, met on the schematic: 97.9842 deg (at least 45) at ff_hot_low_vdd trim_bq=3.0
   * - comparator_delay
     - ff_hot_low_vdd
     - code 01
     - vdd_final = 1.62, v_rise = 0.65601, v_fall = 0.64468, vr = 0.6, t_rise = 2.1267e-05, t_fall = 4.0438e-05, delay_rise_us = 1.2674, delay_fall_us = 0.43784
     - comparator_delay_rise, met on the schematic: 1.26742 us (at most 2) at ff_hot_low_vdd; comparator_delay_fall, met on the schematic: 0.43784 us (at most 2) at ff_hot_low_vdd
   * - detector_ac
     - ss_low_rc
     - trim_ota=1
     - at_100hz = 4.1245, at_20khz = 25.265, peak_db = 25.265..25.265, fl_hz = 1138.8, fh_hz = 4.175e+05, reject_db = 21.14, fl_khz = 1.1388, fh_khz = 417.5
     - baseband_rejection, met on the schematic: 21.1402 dB (at least 10) at ss_low_rc trim_ota=1.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=0
     - at_100hz = 7.2391, at_20khz = 25.258, peak_db = 25.259..25.259, fl_hz = 790.7, fh_hz = 4.1608e+05, reject_db = 18.019, fl_khz = 0.7907, fh_khz = 416.08
     - baseband_rejection, met on the schematic: 18.0188 dB (at least 10) at ss_low_rc trim_ota=0.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=3
     - at_100hz = -1.2607, at_20khz = 25.26, peak_db = 25.275, fl_hz = 2129, fh_hz = 4.2102e+05, reject_db = 26.521, fl_khz = 2.129, fh_khz = 421.02
     - baseband_rejection, met on the schematic: 26.5211 dB (at least 10) at ss_low_rc trim_ota=3.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=1
     - fc_hz = 1123.5, phase_deg = -90.433, pm_deg = 89.567, fc_khz = 1.1235
     - loop_phase_margin, met on the schematic: 89.5666 deg (at least 55) at ss_low_rc trim_ota=1.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=0
     - fc_hz = 782.28, phase_deg = -90.41, pm_deg = 89.591, fc_khz = 0.78228
     - loop_phase_margin, met on the schematic: 89.5905 deg (at least 55) at ss_low_rc trim_ota=0.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=3
     - fc_hz = 2094.9, phase_deg = -90.421, pm_deg = 89.579, fc_khz = 2.0949
     - loop_phase_margin, met on the schematic: 89.5792 deg (at least 55) at ss_low_rc trim_ota=3.0
   * - headroom
     - ss_low_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 568.72, tail_in_mv = 632.2, tail_q_mv = 568.72, tail_a_mv = 598.25, sat_mv = 255.31, out_low_mv = -66.097, out_high_mv = 224.29
     - gm_headroom, met on the schematic: 568.719 mV (at least 150) at ss_low_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 635.2, tail_in_mv = 666.21, tail_q_mv = 672.48, tail_a_mv = 635.2, sat_mv = 303.89, out_low_mv = -50.906, out_high_mv = 155.62
     - gm_headroom, met on the schematic: 635.196 mV (at least 150) at ss_low_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 391.72, tail_in_mv = 594.07, tail_q_mv = 391.72, tail_a_mv = 560.18, sat_mv = 156.07, out_low_mv = -90.897, out_high_mv = 357.29
     - gm_headroom, met on the schematic: 391.723 mV (at least 150) at ss_low_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=1
     - f_unity = 753.49, ph_unity = -90.586, gain_db = 7.5093..7.5093, f_low = 1407.3, f_high = 1.773e+05, pm_deg = 89.414, unity_khz = 0.75349, fc_khz = 15.796, flo_khz = 1.4073, fhi_khz = 177.3, q = 0.089806, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.4138 deg (at least 45) at ss_low_rc trim_bq=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=0
     - f_unity = 394.98, ph_unity = -90.533, gain_db = 5.494..5.494, f_low = 1194.1, f_high = 1.3123e+05, pm_deg = 89.467, unity_khz = 0.39498, fc_khz = 12.518, flo_khz = 1.1941, fhi_khz = 131.23, q = 0.096268, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.4673 deg (at least 45) at ss_low_rc trim_bq=0.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=3
     - f_unity = 1417.6, ph_unity = -90.6, gain_db = 10.101..10.101, f_low = 1987.4, f_high = 2.1416e+05, pm_deg = 89.4, unity_khz = 1.4176, fc_khz = 20.63, flo_khz = 1.9874, fhi_khz = 214.16, q = 0.097235, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.4005 deg (at least 45) at ss_low_rc trim_bq=3.0
   * - comparator_delay
     - ss_low_rc
     - code 01
     - vdd_final = 1.62, v_rise = 0.64882, v_fall = 0.63853, vr = 0.6, t_rise = 2.0999e-05, t_fall = 4.0502e-05, delay_rise_us = 0.99894, delay_fall_us = 0.50246
     - comparator_delay_rise, met on the schematic: 0.99894 us (at most 2) at ss_low_rc; comparator_delay_fall, met on the schematic: 0.50246 us (at most 2) at ss_low_rc
   * - detector_ac
     - ff_high_rc
     - trim_ota=1
     - at_100hz = 12.001, at_20khz = 26.937, peak_db = 26.953..26.953, fl_hz = 551.49, fh_hz = 2.3949e+05, reject_db = 14.936, fl_khz = 0.55149, fh_khz = 239.49
     - baseband_rejection, met on the schematic: 14.9363 dB (at least 10) at ff_high_rc trim_ota=1.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=0
     - at_100hz = 14.891, at_20khz = 26.94, peak_db = 26.963, fl_hz = 389.39, fh_hz = 2.3926e+05, reject_db = 12.049, fl_khz = 0.38939, fh_khz = 239.26
     - baseband_rejection, met on the schematic: 12.0488 dB (at least 10) at ff_high_rc trim_ota=0.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=3
     - at_100hz = 6.697, at_20khz = 26.94, peak_db = 26.945..26.945, fl_hz = 1029.7, fh_hz = 2.4068e+05, reject_db = 20.243, fl_khz = 1.0297, fh_khz = 240.68
     - baseband_rejection, met on the schematic: 20.2434 dB (at least 10) at ff_high_rc trim_ota=3.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=1
     - fc_hz = 518.66, phase_deg = -87.542, pm_deg = 92.457, fc_khz = 0.51866
     - loop_phase_margin, met on the schematic: 92.4575 deg (at least 55) at ff_high_rc trim_ota=1.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=0
     - fc_hz = 359.12, phase_deg = -86.247, pm_deg = 93.753, fc_khz = 0.35912
     - loop_phase_margin, met on the schematic: 93.7531 deg (at least 55) at ff_high_rc trim_ota=0.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=3
     - fc_hz = 985.39, phase_deg = -88.905, pm_deg = 91.095, fc_khz = 0.98539
     - loop_phase_margin, met on the schematic: 91.0952 deg (at least 55) at ff_high_rc trim_ota=3.0
   * - headroom
     - ff_high_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 960.65, tail_in_mv = 1074.1, tail_q_mv = 960.65, tail_a_mv = 1037.8, sat_mv = 116, out_low_mv = -103.13, out_high_mv = 253.48
     - gm_headroom, met on the schematic: 960.651 mV (at least 150) at ff_high_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 1081.9, tail_in_mv = 1113.1, tail_q_mv = 1103.5, tail_a_mv = 1081.9, sat_mv = 88.603, out_low_mv = -90.217, out_high_mv = 133.41
     - gm_headroom, met on the schematic: 1081.92 mV (at least 150) at ff_high_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 700.24, tail_in_mv = 1029.3, tail_q_mv = 700.24, tail_a_mv = 993.74, sat_mv = 63.806, out_low_mv = -125.29, out_high_mv = 472.28
     - gm_headroom, met on the schematic: 700.235 mV (at least 150) at ff_high_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=1
     - f_unity = 576.61, ph_unity = -90.113, gain_db = 8.4046..8.4046, f_low = 916.39, f_high = 1.3603e+05, pm_deg = 89.886, unity_khz = 0.57661, fc_khz = 11.165, flo_khz = 0.91639, fhi_khz = 136.03, q = 0.082634, vref_v = 0.71731
     - biquad_stability, met on the schematic: 89.8865 deg (at least 45) at ff_high_rc trim_bq=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=0
     - f_unity = 304.07, ph_unity = -89.331, gain_db = 5.9884..5.9884, f_low = 835.82, f_high = 1.0693e+05, pm_deg = 90.669, unity_khz = 0.30406, fc_khz = 9.454, flo_khz = 0.83582, fhi_khz = 106.93, q = 0.089106, vref_v = 0.71731
     - biquad_stability, met on the schematic: 90.6688 deg (at least 45) at ff_high_rc trim_bq=0.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=3
     - f_unity = 1025.4, ph_unity = -90.193, gain_db = 11.142..11.142, f_low = 1240.3, f_high = 1.5465e+05, pm_deg = 89.807, unity_khz = 1.0254, fc_khz = 13.85, flo_khz = 1.2403, fhi_khz = 154.65, q = 0.09028, vref_v = 0.71731
     - biquad_stability, met on the schematic: 89.8068 deg (at least 45) at ff_high_rc trim_bq=3.0
   * - comparator_delay
     - ff_high_rc
     - code 01
     - vdd_final = 1.98, v_rise = 0.67234, v_fall = 0.65728, vr = 0.6, t_rise = 2.1523e-05, t_fall = 4.0451e-05, delay_rise_us = 1.5229, delay_fall_us = 0.45109
     - comparator_delay_rise, met on the schematic: 1.52288 us (at most 2) at ff_high_rc; comparator_delay_fall, met on the schematic: 0.45109 us (at most 2) at ff_high_rc
   * - headroom
     - tt
     - trim_bq=0 vref_ladder=1
     - vref_mv = 594.16, tail_mv = 847.87, tail_in_mv = 878.33, tail_q_mv = 878.02, tail_a_mv = 847.87, sat_mv = 279.28, out_low_mv = -69.041, out_high_mv = 169.68
     - gm_headroom, met on the schematic: 847.868 mV (at least 150) at tt trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - tt
     - trim_bq=3 vref_ladder=1
     - vref_mv = 594.16, tail_mv = 544.12, tail_in_mv = 801.41, tail_q_mv = 544.12, tail_a_mv = 768.57, sat_mv = 111.58, out_low_mv = -118.56, out_high_mv = 415.96
     - gm_headroom, met on the schematic: 544.124 mV (at least 150) at tt trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=0 vref_ladder=1
     - vref_mv = 645, tail_mv = 473.77, tail_in_mv = 504.57, tail_q_mv = 491.08, tail_a_mv = 473.77, sat_mv = 422.66, out_low_mv = -69.838, out_high_mv = 171.7
     - gm_headroom, met on the schematic: 473.775 mV (at least 150) at ss trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=3 vref_ladder=1
     - vref_mv = 645, tail_mv = 144.84, tail_in_mv = 430.19, tail_q_mv = 144.84, tail_a_mv = 399.21, sat_mv = 242.51, out_low_mv = -126.1, out_high_mv = 434.61
     - gm_headroom, missed on the schematic: 144.837 mV (at least 150) at ss trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=0 vref_ladder=1
     - vref_mv = 537.56, tail_mv = 1262.2, tail_in_mv = 1291.5, tail_q_mv = 1299.8, tail_a_mv = 1262.2, sat_mv = 102.64, out_low_mv = -72.071, out_high_mv = 119.94
     - gm_headroom, met on the schematic: 1262.25 mV (at least 150) at ff trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=3 vref_ladder=1
     - vref_mv = 537.56, tail_mv = 925.57, tail_in_mv = 1204, tail_q_mv = 925.57, tail_a_mv = 1172.9, sat_mv = 18.495, out_low_mv = -61.074, out_high_mv = 438.43
     - gm_headroom, met on the schematic: 925.573 mV (at least 150) at ff trim_bq=3.0 vref_ladder=1.0
   * - startup
     - tt
     - trim_ota=0 trim_bq=0
     - settle_ms = 7.2, vg_end = 0.37696, error_end_mv = 0.94411
     - startup, met on the schematic: 7.19997 ms (at most 20) at tt trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss
     - trim_ota=0 trim_bq=0
     - settle_ms = 8.3371, vg_end = 0.42957, error_end_mv = 0.32269
     - startup, met on the schematic: 8.33709 ms (at most 20) at ss trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff
     - trim_ota=0 trim_bq=0
     - settle_ms = 4.8405, vg_end = 0.30786, error_end_mv = 1.0486
     - startup, met on the schematic: 4.84048 ms (at most 20) at ff trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_cold_high_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 7.7007, vg_end = 0.4296, error_end_mv = 0.27402
     - startup, met on the schematic: 7.70074 ms (at most 20) at ss_cold_high_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_hot_low_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 5.0049, vg_end = 0.30785, error_end_mv = 1.122
     - startup, met on the schematic: 5.00489 ms (at most 20) at ff_hot_low_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_low_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 13.905, vg_end = 0.4296, error_end_mv = 0.3312
     - startup, met on the schematic: 13.9053 ms (at most 20) at ss_low_rc trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_high_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 3.3262, vg_end = 0.30812, error_end_mv = 4.0946
     - startup, met on the schematic: 3.32615 ms (at most 20) at ff_high_rc trim_bq=0.0 trim_ota=0.0

Whole chain
-----------

The whole chain's RF transients (``decode_weak`` at -36 dBm with its four
mismatch samples, ``decode_strong`` at -10 dBm with nominal devices), run by
``make crossings-chain`` on commit dd86e49 with the detector and OTA
extracted from their layout and the other blocks schematic. Sample 0 is the
nominal device set. The figures are the deck's own lines in each run's log.
The 16 runs took 54 minutes of wall time and
91 CPU minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Sample
     - decoded
     - wake_rise_us
     - wake_fall_us
     - bq_swing_mv
   * - decode_weak
     - ff_hot_low_vdd
     - 0
     - 1
     - 2.20857
     - 1.7664
     - 142.684
   * - decode_weak
     - ff_hot_low_vdd
     - 1
     - 1
     - 1.9042
     - 1.86834
     - 161.435
   * - decode_weak
     - ff_hot_low_vdd
     - 2
     - 1
     - 2.33791
     - 1.83451
     - 123.854
   * - decode_weak
     - ff_hot_low_vdd
     - 3
     - 1
     - 2.08594
     - 1.69937
     - 152.449
   * - decode_weak
     - ff_hot_low_vdd
     - 4
     - 1
     - 2.20979
     - 1.75671
     - 147.893
   * - decode_weak
     - ff_high_rc
     - 0
     - 1
     - 2.70179
     - 2.36113
     - 180.005
   * - decode_weak
     - ff_high_rc
     - 1
     - 1
     - 2.34199
     - 2.51905
     - 207.441
   * - decode_weak
     - ff_high_rc
     - 2
     - 1
     - 2.87265
     - 2.42595
     - 158.203
   * - decode_weak
     - ff_high_rc
     - 3
     - 1
     - 2.55195
     - 2.30107
     - 192.204
   * - decode_weak
     - ff_high_rc
     - 4
     - 1
     - 2.70577
     - 2.31009
     - 185.462
   * - decode_weak
     - ss_low_rc
     - 0
     - 1
     - 1.68399
     - 2.06936
     - 168.232
   * - decode_weak
     - ss_low_rc
     - 1
     - 1
     - 1.44461
     - 2.16343
     - 200.221
   * - decode_weak
     - ss_low_rc
     - 2
     - 1
     - 1.84926
     - 2.2544
     - 148.422
   * - decode_weak
     - ss_low_rc
     - 3
     - 1
     - 1.60117
     - 2.00764
     - 181.153
   * - decode_weak
     - ss_low_rc
     - 4
     - 1
     - 1.67859
     - 2.04243
     - 174.129
   * - decode_strong
     - ss_cold_high_vdd
     - 0
     - 1
     - 1.36244
     - 3.33956
     - 276.502

``signoff sim crossings/crossings.toml decode_weak --corner ff_hot_low_vdd,ff_high_rc,ss_low_rc --out build/crossings/chain/decode_weak``

- decode_mismatch, met on the schematic: 1 (at least 1) at ff_hot_low_vdd sample 1; 12 values from 1 to 1
- decode_tt, met on the schematic: 1 (at least 1) at ff_hot_low_vdd; 3 values from 1 to 1
- decode_corners, met on the schematic: 1 (at least 1) at ff_hot_low_vdd; 3 values from 1 to 1

``signoff sim crossings/crossings.toml decode_strong --corner ss_cold_high_vdd --out build/crossings/chain/decode_strong``

- decode_strong, met on the schematic: 1 (at least 1) at ss_cold_high_vdd
