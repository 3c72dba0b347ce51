Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges,
run by ``make crossings`` on commit 2e2a61e (``signoff sim`` on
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
VREF at 0.70 V, the highest the ladder gives at any corner. It also runs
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
     - at_100hz = 5.6463, at_20khz = 27.261, peak_db = 27.263..27.263, fl_hz = 1207.7, fh_hz = 2.5507e+05, reject_db = 21.615, fl_khz = 1.2077, fh_khz = 255.07
     - baseband_rejection, met on the schematic: 21.6146 dB (at least 10) at ss_cold_high_vdd trim_ota=1.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=0
     - at_100hz = 11.373, at_20khz = 27.242, peak_db = 27.255..27.255, fl_hz = 615.8, fh_hz = 2.5319e+05, reject_db = 15.869, fl_khz = 0.6158, fh_khz = 253.19
     - baseband_rejection, met on the schematic: 15.8689 dB (at least 10) at ss_cold_high_vdd trim_ota=0.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=3
     - at_100hz = 0.18678, at_20khz = 27.265, peak_db = 27.27..27.27, fl_hz = 2272.3, fh_hz = 2.5744e+05, reject_db = 27.078, fl_khz = 2.2723, fh_khz = 257.44
     - baseband_rejection, met on the schematic: 27.0782 dB (at least 10) at ss_cold_high_vdd trim_ota=3.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=1
     - fc_hz = 1183.9, phase_deg = -90.425, pm_deg = 89.575, fc_khz = 1.1839
     - loop_phase_margin, met on the schematic: 89.5753 deg (at least 55) at ss_cold_high_vdd trim_ota=1.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=0
     - fc_hz = 607.75, phase_deg = -90.449, pm_deg = 89.551, fc_khz = 0.60775
     - loop_phase_margin, met on the schematic: 89.5507 deg (at least 55) at ss_cold_high_vdd trim_ota=0.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=3
     - fc_hz = 2228.5, phase_deg = -90.398, pm_deg = 89.602, fc_khz = 2.2285
     - loop_phase_margin, met on the schematic: 89.6024 deg (at least 55) at ss_cold_high_vdd trim_ota=3.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 673.21, tail_mv = 623.86, tail_in_mv = 808.93, tail_q_mv = 623.86, tail_a_mv = 768.36, sat_mv = 437.54, out_low_mv = -94.747, out_high_mv = 229.66
     - gm_headroom, met on the schematic: 623.862 mV (at least 150) at ss_cold_high_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 673.21, tail_mv = 759.55, tail_in_mv = 840.43, tail_q_mv = 759.55, tail_a_mv = 805.76, sat_mv = 424.42, out_low_mv = -68.504, out_high_mv = 147.1
     - gm_headroom, met on the schematic: 759.552 mV (at least 150) at ss_cold_high_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 673.21, tail_mv = 390.78, tail_in_mv = 775.58, tail_q_mv = 390.78, tail_a_mv = 730.3, sat_mv = 432.84, out_low_mv = -141.18, out_high_mv = 384.6
     - gm_headroom, met on the schematic: 390.777 mV (at least 150) at ss_cold_high_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=1
     - f_unity = 585.27, ph_unity = -90.309, gain_db = 7.3256..7.3256, f_low = 596.52, f_high = 1.6011e+05, pm_deg = 89.691, unity_khz = 0.58527, fc_khz = 9.7729, flo_khz = 0.59652, fhi_khz = 160.11, q = 0.061267, vref_v = 0.67319
     - biquad_stability, met on the schematic: 89.6908 deg (at least 45) at ss_cold_high_vdd trim_bq=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=0
     - f_unity = 312.23, ph_unity = -90.336, gain_db = 4.8404..4.8404, f_low = 387.15, f_high = 1.2581e+05, pm_deg = 89.664, unity_khz = 0.31223, fc_khz = 6.9791, flo_khz = 0.38715, fhi_khz = 125.81, q = 0.055644, vref_v = 0.67319
     - biquad_stability, met on the schematic: 89.6637 deg (at least 45) at ss_cold_high_vdd trim_bq=0.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=3
     - f_unity = 1081.6, ph_unity = -90.193, gain_db = 11.151..11.151, f_low = 1089.2, f_high = 1.5684e+05, pm_deg = 89.807, unity_khz = 1.0816, fc_khz = 13.07, flo_khz = 1.0892, fhi_khz = 156.84, q = 0.083919, vref_v = 0.67319
     - biquad_stability, met on the schematic: 89.8066 deg (at least 45) at ss_cold_high_vdd trim_bq=3.0
   * - comparator_delay
     - ss_cold_high_vdd
     - code 01
     - vdd_final = 1.98, v_rise = 0.66344, v_fall = 0.64997, vr = 0.6, t_rise = 2.1183e-05, t_fall = 4.051e-05, delay_rise_us = 1.1834, delay_fall_us = 0.51047
     - comparator_delay_rise, met on the schematic: 1.18337 us (at most 2) at ss_cold_high_vdd; comparator_delay_fall, met on the schematic: 0.51047 us (at most 2) at ss_cold_high_vdd
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=1
     - at_100hz = 10.713, at_20khz = 24.758, peak_db = 24.765..24.766, fl_hz = 494.7, fh_hz = 3.7112e+05, reject_db = 14.046, fl_khz = 0.4947, fh_khz = 371.12
     - baseband_rejection, met on the schematic: 14.0455 dB (at least 10) at ff_hot_low_vdd trim_ota=1.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=0
     - at_100hz = 15.738, at_20khz = 24.733, peak_db = 24.753..24.753, fl_hz = 264.3, fh_hz = 3.7004e+05, reject_db = 8.9954, fl_khz = 0.2643, fh_khz = 370.04
     - baseband_rejection, missed on the schematic: 8.99535 dB (at least 10) at ff_hot_low_vdd trim_ota=0.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=3
     - at_100hz = 5.3062, at_20khz = 24.777, peak_db = 24.778, fl_hz = 937.95, fh_hz = 3.7306e+05, reject_db = 19.471, fl_khz = 0.93795, fh_khz = 373.06
     - baseband_rejection, met on the schematic: 19.471 dB (at least 10) at ff_hot_low_vdd trim_ota=3.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=1
     - fc_hz = 487.56, phase_deg = -90.037, pm_deg = 89.963, fc_khz = 0.48756
     - loop_phase_margin, met on the schematic: 89.9631 deg (at least 55) at ff_hot_low_vdd trim_ota=1.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=0
     - fc_hz = 259.37, phase_deg = -89.653, pm_deg = 90.347, fc_khz = 0.25937
     - loop_phase_margin, met on the schematic: 90.3467 deg (at least 55) at ff_hot_low_vdd trim_ota=0.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=3
     - fc_hz = 923.22, phase_deg = -90.255, pm_deg = 89.745, fc_khz = 0.92322
     - loop_phase_margin, met on the schematic: 89.7451 deg (at least 55) at ff_hot_low_vdd trim_ota=3.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 508.24, tail_mv = 785.32, tail_in_mv = 928.38, tail_q_mv = 785.32, tail_a_mv = 887.48, sat_mv = 135.28, out_low_mv = -78.424, out_high_mv = 207.31
     - gm_headroom, met on the schematic: 785.316 mV (at least 150) at ff_hot_low_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 508.24, tail_mv = 905.31, tail_in_mv = 963.88, tail_q_mv = 905.31, tail_a_mv = 930.97, sat_mv = 109.5, out_low_mv = -61.881, out_high_mv = 132.18
     - gm_headroom, met on the schematic: 905.314 mV (at least 150) at ff_hot_low_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 508.24, tail_mv = 586.49, tail_in_mv = 891.32, tail_q_mv = 586.49, tail_a_mv = 842.85, sat_mv = 149.47, out_low_mv = -112.16, out_high_mv = 339.23
     - gm_headroom, met on the schematic: 586.49 mV (at least 150) at ff_hot_low_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=1
     - f_unity = 679.88, ph_unity = -90.265, gain_db = 5.7931..5.7931, f_low = 746.16, f_high = 1.9862e+05, pm_deg = 89.735, unity_khz = 0.67988, fc_khz = 12.174, flo_khz = 0.74616, fhi_khz = 198.62, q = 0.061523, vref_v = 0.50822
     - biquad_stability, met on the schematic: 89.7349 deg (at least 45) at ff_hot_low_vdd trim_bq=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=0
     - f_unity = 361.92, ph_unity = -89.835, gain_db = 3.7213..3.7213, f_low = 534.68, f_high = 1.3846e+05, pm_deg = 90.165, unity_khz = 0.36192, fc_khz = 8.604, flo_khz = 0.53468, fhi_khz = 138.46, q = 0.062384, vref_v = 0.50822
     - biquad_stability, met on the schematic: 90.1648 deg (at least 45) at ff_hot_low_vdd trim_bq=0.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=3
     - f_unity = 1246.6, ph_unity = -90.296, gain_db = 9.2108..9.2108, f_low = 1269.6, f_high = 2.2512e+05, pm_deg = 89.704, unity_khz = 1.2466, fc_khz = 16.906, flo_khz = 1.2696, fhi_khz = 225.12, q = 0.075523, vref_v = 0.50822
     - biquad_stability, met on the schematic: 89.7039 deg (at least 45) at ff_hot_low_vdd trim_bq=3.0
   * - comparator_delay
     - ff_hot_low_vdd
     - code 01
     - vdd_final = 1.62, v_rise = 0.65601, v_fall = 0.64468, vr = 0.6, t_rise = 2.1267e-05, t_fall = 4.0438e-05, delay_rise_us = 1.2674, delay_fall_us = 0.43784
     - comparator_delay_rise, met on the schematic: 1.26742 us (at most 2) at ff_hot_low_vdd; comparator_delay_fall, met on the schematic: 0.43784 us (at most 2) at ff_hot_low_vdd
   * - detector_ac
     - ss_low_rc
     - trim_ota=1
     - at_100hz = 3.9647, at_20khz = 24.946, peak_db = 24.946, fl_hz = 1117.4, fh_hz = 4.0767e+05, reject_db = 20.981, fl_khz = 1.1175, fh_khz = 407.67
     - baseband_rejection, met on the schematic: 20.9812 dB (at least 10) at ss_low_rc trim_ota=1.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=0
     - at_100hz = 9.6943, at_20khz = 24.931, peak_db = 24.935..24.935, fl_hz = 570.01, fh_hz = 4.0536e+05, reject_db = 15.236, fl_khz = 0.57001, fh_khz = 405.36
     - baseband_rejection, met on the schematic: 15.2364 dB (at least 10) at ss_low_rc trim_ota=0.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=3
     - at_100hz = -1.5168, at_20khz = 24.943, peak_db = 24.957..24.957, fl_hz = 2113.5, fh_hz = 4.1121e+05, reject_db = 26.46, fl_khz = 2.1135, fh_khz = 411.21
     - baseband_rejection, met on the schematic: 26.4599 dB (at least 10) at ss_low_rc trim_ota=3.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=1
     - fc_hz = 1103.5, phase_deg = -90.419, pm_deg = 89.581, fc_khz = 1.1035
     - loop_phase_margin, met on the schematic: 89.5813 deg (at least 55) at ss_low_rc trim_ota=1.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=0
     - fc_hz = 564.38, phase_deg = -90.348, pm_deg = 89.652, fc_khz = 0.56439
     - loop_phase_margin, met on the schematic: 89.6524 deg (at least 55) at ss_low_rc trim_ota=0.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=3
     - fc_hz = 2080.2, phase_deg = -90.403, pm_deg = 89.597, fc_khz = 2.0802
     - loop_phase_margin, met on the schematic: 89.5974 deg (at least 55) at ss_low_rc trim_ota=3.0
   * - headroom
     - ss_low_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 489.39, tail_mv = 493.9, tail_in_mv = 629.94, tail_q_mv = 493.9, tail_a_mv = 592.59, sat_mv = 399.68, out_low_mv = -69.468, out_high_mv = 199.15
     - gm_headroom, met on the schematic: 493.904 mV (at least 150) at ss_low_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 489.39, tail_mv = 604.82, tail_in_mv = 661.5, tail_q_mv = 604.82, tail_a_mv = 630.23, sat_mv = 386.69, out_low_mv = -51.093, out_high_mv = 134.9
     - gm_headroom, met on the schematic: 604.82 mV (at least 150) at ss_low_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 489.39, tail_mv = 308.33, tail_in_mv = 596.61, tail_q_mv = 308.33, tail_a_mv = 554.23, sat_mv = 385.71, out_low_mv = -103.69, out_high_mv = 319.61
     - gm_headroom, met on the schematic: 308.326 mV (at least 150) at ss_low_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=1
     - f_unity = 728.89, ph_unity = -90.546, gain_db = 5.4657..5.4657, f_low = 745.28, f_high = 2.0571e+05, pm_deg = 89.454, unity_khz = 0.72889, fc_khz = 12.382, flo_khz = 0.74528, fhi_khz = 205.71, q = 0.06041, vref_v = 0.48939
     - biquad_stability, met on the schematic: 89.454 deg (at least 45) at ss_low_rc trim_bq=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=0
     - f_unity = 387.06, ph_unity = -90.519, gain_db = 3.2669..3.2669, f_low = 478.38, f_high = 1.5142e+05, pm_deg = 89.481, unity_khz = 0.38706, fc_khz = 8.511, flo_khz = 0.47838, fhi_khz = 151.42, q = 0.056386, vref_v = 0.48939
     - biquad_stability, met on the schematic: 89.481 deg (at least 45) at ss_low_rc trim_bq=0.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=3
     - f_unity = 1354.6, ph_unity = -90.497, gain_db = 9.1294..9.1294, f_low = 1375.6, f_high = 2.1728e+05, pm_deg = 89.503, unity_khz = 1.3546, fc_khz = 17.289, flo_khz = 1.3757, fhi_khz = 217.28, q = 0.080076, vref_v = 0.48939
     - biquad_stability, met on the schematic: 89.5027 deg (at least 45) at ss_low_rc trim_bq=3.0
   * - comparator_delay
     - ss_low_rc
     - code 01
     - vdd_final = 1.62, v_rise = 0.64882, v_fall = 0.63853, vr = 0.6, t_rise = 2.0999e-05, t_fall = 4.0502e-05, delay_rise_us = 0.99894, delay_fall_us = 0.50246
     - comparator_delay_rise, met on the schematic: 0.99894 us (at most 2) at ss_low_rc; comparator_delay_fall, met on the schematic: 0.50246 us (at most 2) at ss_low_rc
   * - detector_ac
     - ff_high_rc
     - trim_ota=1
     - at_100hz = 12.239, at_20khz = 27.165, peak_db = 27.183..27.183, fl_hz = 550.88, fh_hz = 2.3386e+05, reject_db = 14.926, fl_khz = 0.55088, fh_khz = 233.86
     - baseband_rejection, met on the schematic: 14.9256 dB (at least 10) at ff_high_rc trim_ota=1.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=0
     - at_100hz = 17.184, at_20khz = 27.164, peak_db = 27.195..27.195, fl_hz = 300.74, fh_hz = 2.3358e+05, reject_db = 9.9804, fl_khz = 0.30073, fh_khz = 233.58
     - baseband_rejection, missed on the schematic: 9.98042 dB (at least 10) at ff_high_rc trim_ota=0.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=3
     - at_100hz = 6.9152, at_20khz = 27.174, peak_db = 27.179..27.179, fl_hz = 1031.8, fh_hz = 2.3509e+05, reject_db = 20.258, fl_khz = 1.0318, fh_khz = 235.09
     - baseband_rejection, met on the schematic: 20.2584 dB (at least 10) at ff_high_rc trim_ota=3.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=1
     - fc_hz = 524.38, phase_deg = -88.282, pm_deg = 91.718, fc_khz = 0.52438
     - loop_phase_margin, met on the schematic: 91.7184 deg (at least 55) at ff_high_rc trim_ota=1.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=0
     - fc_hz = 278.1, phase_deg = -86.311, pm_deg = 93.689, fc_khz = 0.2781
     - loop_phase_margin, met on the schematic: 93.6885 deg (at least 55) at ff_high_rc trim_ota=0.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=3
     - fc_hz = 993.17, phase_deg = -89.297, pm_deg = 90.703, fc_khz = 0.99317
     - loop_phase_margin, met on the schematic: 90.7031 deg (at least 55) at ff_high_rc trim_ota=3.0
   * - headroom
     - ff_high_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 695.05, tail_mv = 910.96, tail_in_mv = 1102.5, tail_q_mv = 910.96, tail_a_mv = 1060.1, sat_mv = 102.94, out_low_mv = -119.24, out_high_mv = 239.41
     - gm_headroom, met on the schematic: 910.963 mV (at least 150) at ff_high_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 695.05, tail_mv = 1057.7, tail_in_mv = 1138, tail_q_mv = 1057.7, tail_a_mv = 1103.3, sat_mv = 88.468, out_low_mv = -90.456, out_high_mv = 144.58
     - gm_headroom, met on the schematic: 1057.66 mV (at least 150) at ff_high_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 695.05, tail_mv = 661.21, tail_in_mv = 1065.3, tail_q_mv = 661.21, tail_a_mv = 1016, sat_mv = 98.492, out_low_mv = -173.15, out_high_mv = 408.72
     - gm_headroom, met on the schematic: 661.207 mV (at least 150) at ff_high_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=1
     - f_unity = 556.93, ph_unity = -89.975, gain_db = 7.4256..7.4256, f_low = 582.77, f_high = 1.4645e+05, pm_deg = 90.025, unity_khz = 0.55693, fc_khz = 9.2383, flo_khz = 0.58277, fhi_khz = 146.45, q = 0.063334, vref_v = 0.69502
     - biquad_stability, met on the schematic: 90.0249 deg (at least 45) at ff_high_rc trim_bq=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=0
     - f_unity = 297.44, ph_unity = -89.409, gain_db = 5.1527..5.1527, f_low = 426.31, f_high = 1.0732e+05, pm_deg = 90.591, unity_khz = 0.29744, fc_khz = 6.764, flo_khz = 0.42631, fhi_khz = 107.32, q = 0.063278, vref_v = 0.69502
     - biquad_stability, met on the schematic: 90.5912 deg (at least 45) at ff_high_rc trim_bq=0.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=3
     - f_unity = 1013.6, ph_unity = -90.061, gain_db = 11.22, f_low = 1026.4, f_high = 1.4899e+05, pm_deg = 89.939, unity_khz = 1.0136, fc_khz = 12.366, flo_khz = 1.0264, fhi_khz = 148.99, q = 0.083576, vref_v = 0.69502
     - biquad_stability, met on the schematic: 89.9392 deg (at least 45) at ff_high_rc trim_bq=3.0
   * - comparator_delay
     - ff_high_rc
     - code 01
     - vdd_final = 1.98, v_rise = 0.67234, v_fall = 0.65728, vr = 0.6, t_rise = 2.1523e-05, t_fall = 4.0451e-05, delay_rise_us = 1.5229, delay_fall_us = 0.45109
     - comparator_delay_rise, met on the schematic: 1.52288 us (at most 2) at ff_high_rc; comparator_delay_fall, met on the schematic: 0.45109 us (at most 2) at ff_high_rc
   * - headroom
     - tt
     - trim_bq=0 vref_ladder=1
     - vref_mv = 593.1, tail_mv = 815.33, tail_in_mv = 883.53, tail_q_mv = 815.33, tail_a_mv = 849.97, sat_mv = 283.25, out_low_mv = -63.88, out_high_mv = 145.47
     - gm_headroom, met on the schematic: 815.331 mV (at least 150) at tt trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - tt
     - trim_bq=3 vref_ladder=1
     - vref_mv = 593.1, tail_mv = 472.19, tail_in_mv = 815.9, tail_q_mv = 472.19, tail_a_mv = 769.63, sat_mv = 305.1, out_low_mv = -127.62, out_high_mv = 363.4
     - gm_headroom, met on the schematic: 472.191 mV (at least 150) at tt trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=0 vref_ladder=1
     - vref_mv = 650.28, tail_mv = 423.89, tail_in_mv = 502.9, tail_q_mv = 423.89, tail_a_mv = 469.4, sat_mv = 422.41, out_low_mv = -70.134, out_high_mv = 146.91
     - gm_headroom, met on the schematic: 423.895 mV (at least 150) at ss trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=3 vref_ladder=1
     - vref_mv = 650.28, tail_mv = 73.659, tail_in_mv = 437.98, tail_q_mv = 73.659, tail_a_mv = 393.95, sat_mv = 428.05, out_low_mv = -145.57, out_high_mv = 388.94
     - gm_headroom, missed on the schematic: 73.6587 mV (at least 150) at ss trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=0 vref_ladder=1
     - vref_mv = 522.7, tail_mv = 1250.2, tail_in_mv = 1308.9, tail_q_mv = 1250.2, tail_a_mv = 1275.9, sat_mv = 108.48, out_low_mv = -64.126, out_high_mv = 132.16
     - gm_headroom, met on the schematic: 1250.18 mV (at least 150) at ff trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=3 vref_ladder=1
     - vref_mv = 522.7, tail_mv = 929.32, tail_in_mv = 1236.4, tail_q_mv = 929.32, tail_a_mv = 1187.7, sat_mv = 146.74, out_low_mv = -116.21, out_high_mv = 340.76
     - gm_headroom, met on the schematic: 929.32 mV (at least 150) at ff trim_bq=3.0 vref_ladder=1.0
   * - startup
     - tt
     - trim_ota=0 trim_bq=0
     - settle_ms = 8.1587, vg_end = 0.37763, error_end_mv = 1.2378
     - startup, met on the schematic: 8.15874 ms (at most 20) at tt trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss
     - trim_ota=0 trim_bq=0
     - settle_ms = 8.6645, vg_end = 0.42926, error_end_mv = 0.57017
     - startup, met on the schematic: 8.66447 ms (at most 20) at ss trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff
     - trim_ota=0 trim_bq=0
     - settle_ms = 5.5175, vg_end = 0.31062, error_end_mv = 1.6744
     - startup, met on the schematic: 5.51749 ms (at most 20) at ff trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_cold_high_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 8.1934, vg_end = 0.4282, error_end_mv = 0.50502
     - startup, met on the schematic: 8.19339 ms (at most 20) at ss_cold_high_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_hot_low_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 5.5887, vg_end = 0.31151, error_end_mv = 2.0641
     - startup, met on the schematic: 5.58867 ms (at most 20) at ff_hot_low_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_low_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 17.11, vg_end = 0.42915, error_end_mv = 0.58721
     - startup, met on the schematic: 17.1102 ms (at most 20) at ss_low_rc trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_high_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 3.365, vg_end = 0.311, error_end_mv = 3.4997
     - startup, met on the schematic: 3.36499 ms (at most 20) at ff_high_rc trim_bq=0.0 trim_ota=0.0
