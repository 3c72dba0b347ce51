Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges,
run by ``make crossings`` on commit dd86e49 (``signoff sim`` on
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
     - at_100hz = 5.721, at_20khz = 27.846, peak_db = 27.847, fl_hz = 1280.7, fh_hz = 2.5401e+05, reject_db = 22.125, fl_khz = 1.2807, fh_khz = 254.01
     - baseband_rejection, met on the schematic: 22.1247 dB (at least 10) at ss_cold_high_vdd trim_ota=1.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=0
     - at_100hz = 8.8193, at_20khz = 27.836, peak_db = 27.843..27.843, fl_hz = 890.99, fh_hz = 2.5288e+05, reject_db = 19.017, fl_khz = 0.89099, fh_khz = 252.88
     - baseband_rejection, met on the schematic: 19.0171 dB (at least 10) at ss_cold_high_vdd trim_ota=0.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=3
     - at_100hz = 0.35257, at_20khz = 27.847, peak_db = 27.854..27.854, fl_hz = 2380, fh_hz = 2.5639e+05, reject_db = 27.494, fl_khz = 2.38, fh_khz = 256.39
     - baseband_rejection, met on the schematic: 27.4942 dB (at least 10) at ss_cold_high_vdd trim_ota=3.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=1
     - fc_hz = 1255.9, phase_deg = -90.453, pm_deg = 89.547, fc_khz = 1.2559
     - loop_phase_margin, met on the schematic: 89.5473 deg (at least 55) at ss_cold_high_vdd trim_ota=1.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=0
     - fc_hz = 876.94, phase_deg = -90.484, pm_deg = 89.516, fc_khz = 0.87694
     - loop_phase_margin, met on the schematic: 89.5161 deg (at least 55) at ss_cold_high_vdd trim_ota=0.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=3
     - fc_hz = 2339.8, phase_deg = -90.468, pm_deg = 89.532, fc_khz = 2.3398
     - loop_phase_margin, met on the schematic: 89.5324 deg (at least 55) at ss_cold_high_vdd trim_ota=3.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 724.92, tail_in_mv = 829.08, tail_q_mv = 724.92, tail_a_mv = 794.42, sat_mv = 440.81, out_low_mv = -90.964, out_high_mv = 248.59
     - gm_headroom, met on the schematic: 724.921 mV (at least 150) at ss_cold_high_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 831.25, tail_in_mv = 863.23, tail_q_mv = 849.02, tail_a_mv = 831.25, sat_mv = 424.01, out_low_mv = -69.115, out_high_mv = 164.86
     - gm_headroom, met on the schematic: 831.25 mV (at least 150) at ss_cold_high_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 646.92, tail_mv = 511.88, tail_in_mv = 790.62, tail_q_mv = 511.88, tail_a_mv = 756.49, sat_mv = 447.2, out_low_mv = -125.54, out_high_mv = 406.16
     - gm_headroom, met on the schematic: 511.879 mV (at least 150) at ss_cold_high_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=1
     - f_unity = 584.39, ph_unity = -90.264, gain_db = 7.0335..7.0335, f_low = 631.87, f_high = 1.8764e+05, pm_deg = 89.736, unity_khz = 0.58439, fc_khz = 10.889, flo_khz = 0.63187, fhi_khz = 187.64, q = 0.058225, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.7358 deg (at least 45) at ss_cold_high_vdd trim_bq=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=0
     - f_unity = 311.82, ph_unity = -90.296, gain_db = 5.4994..5.4994, f_low = 488.14, f_high = 1.3527e+05, pm_deg = 89.704, unity_khz = 0.31183, fc_khz = 8.126, flo_khz = 0.48814, fhi_khz = 135.27, q = 0.060289, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.7044 deg (at least 45) at ss_cold_high_vdd trim_bq=0.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=3
     - f_unity = 1078.2, ph_unity = -90.171, gain_db = 9.8775..9.8775, f_low = 1089.2, f_high = 1.9575e+05, pm_deg = 89.829, unity_khz = 1.0782, fc_khz = 14.602, flo_khz = 1.0892, fhi_khz = 195.75, q = 0.07501, vref_v = 0.6469
     - biquad_stability, met on the schematic: 89.8286 deg (at least 45) at ss_cold_high_vdd trim_bq=3.0
   * - comparator_delay
     - ss_cold_high_vdd
     - code 01
     - vdd_final = 1.98, v_rise = 0.66344, v_fall = 0.64997, vr = 0.6, t_rise = 2.1183e-05, t_fall = 4.051e-05, delay_rise_us = 1.1834, delay_fall_us = 0.51047
     - comparator_delay_rise, met on the schematic: 1.18337 us (at most 2) at ss_cold_high_vdd; comparator_delay_fall, met on the schematic: 0.51047 us (at most 2) at ss_cold_high_vdd
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=1
     - at_100hz = 10.615, at_20khz = 24.464, peak_db = 24.471..24.471, fl_hz = 483.31, fh_hz = 3.6918e+05, reject_db = 13.849, fl_khz = 0.48331, fh_khz = 369.18
     - baseband_rejection, met on the schematic: 13.8488 dB (at least 10) at ff_hot_low_vdd trim_ota=1.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=0
     - at_100hz = 13.588, at_20khz = 24.452, peak_db = 24.466..24.466, fl_hz = 335.48, fh_hz = 3.6857e+05, reject_db = 10.864, fl_khz = 0.33548, fh_khz = 368.57
     - baseband_rejection, met on the schematic: 10.8639 dB (at least 10) at ff_hot_low_vdd trim_ota=0.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=3
     - at_100hz = 5.1981, at_20khz = 24.481, peak_db = 24.482..24.482, fl_hz = 918.02, fh_hz = 3.7101e+05, reject_db = 19.283, fl_khz = 0.91802, fh_khz = 371.01
     - baseband_rejection, met on the schematic: 19.283 dB (at least 10) at ff_hot_low_vdd trim_ota=3.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=1
     - fc_hz = 475.29, phase_deg = -89.923, pm_deg = 90.077, fc_khz = 0.47529
     - loop_phase_margin, met on the schematic: 90.0771 deg (at least 55) at ff_hot_low_vdd trim_ota=1.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=0
     - fc_hz = 329.28, phase_deg = -89.677, pm_deg = 90.323, fc_khz = 0.32928
     - loop_phase_margin, met on the schematic: 90.3233 deg (at least 55) at ff_hot_low_vdd trim_ota=0.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=3
     - fc_hz = 902.53, phase_deg = -90.192, pm_deg = 89.808, fc_khz = 0.90253
     - loop_phase_margin, met on the schematic: 89.8081 deg (at least 55) at ff_hot_low_vdd trim_ota=3.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 837.28, tail_in_mv = 895.82, tail_q_mv = 837.28, tail_a_mv = 859.71, sat_mv = 128.08, out_low_mv = -87.659, out_high_mv = 203.07
     - gm_headroom, met on the schematic: 837.277 mV (at least 150) at ff_hot_low_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 905.01, tail_in_mv = 933.47, tail_q_mv = 948.18, tail_a_mv = 905.01, sat_mv = 98.284, out_low_mv = -77.111, out_high_mv = 112.84
     - gm_headroom, met on the schematic: 905.006 mV (at least 150) at ff_hot_low_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 536.23, tail_mv = 654.84, tail_in_mv = 854.58, tail_q_mv = 654.84, tail_a_mv = 814.95, sat_mv = 148.34, out_low_mv = -113.47, out_high_mv = 347.95
     - gm_headroom, met on the schematic: 654.842 mV (at least 150) at ff_hot_low_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=1
     - f_unity = 673.43, ph_unity = -90.132, gain_db = 6.207..6.207, f_low = 904.12, f_high = 2.2261e+05, pm_deg = 89.868, unity_khz = 0.67343, fc_khz = 14.187, flo_khz = 0.90412, fhi_khz = 222.61, q = 0.06399, vref_v = 0.53621
     - biquad_stability, met on the schematic: 89.8683 deg (at least 45) at ff_hot_low_vdd trim_bq=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=0
     - f_unity = 359.24, ph_unity = -89.438, gain_db = 4.414..4.414, f_low = 813.5, f_high = 1.5296e+05, pm_deg = 90.562, unity_khz = 0.35924, fc_khz = 11.155, flo_khz = 0.8135, fhi_khz = 152.97, q = 0.073316, vref_v = 0.53621
     - biquad_stability, met on the schematic: 90.5616 deg (at least 45) at ff_hot_low_vdd trim_bq=0.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=3
     - f_unity = 1233.9, ph_unity = -90.214, gain_db = 8.3916..8.3916, f_low = 1261.2, f_high = 2.8601e+05, pm_deg = 89.786, unity_khz = 1.2339, fc_khz = 18.993, flo_khz = 1.2612, fhi_khz = 286.01, q = 0.066699, vref_v = 0.53621
     - biquad_stability, met on the schematic: 89.7859 deg (at least 45) at ff_hot_low_vdd trim_bq=3.0
   * - comparator_delay
     - ff_hot_low_vdd
     - code 01
     - vdd_final = 1.62, v_rise = 0.65601, v_fall = 0.64468, vr = 0.6, t_rise = 2.1267e-05, t_fall = 4.0438e-05, delay_rise_us = 1.2674, delay_fall_us = 0.43784
     - comparator_delay_rise, met on the schematic: 1.26742 us (at most 2) at ff_hot_low_vdd; comparator_delay_fall, met on the schematic: 0.43784 us (at most 2) at ff_hot_low_vdd
   * - detector_ac
     - ss_low_rc
     - trim_ota=1
     - at_100hz = 4.1251, at_20khz = 25.33, peak_db = 25.33..25.33, fl_hz = 1147.3, fh_hz = 4.0568e+05, reject_db = 21.205, fl_khz = 1.1473, fh_khz = 405.68
     - baseband_rejection, met on the schematic: 21.2046 dB (at least 10) at ss_low_rc trim_ota=1.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=0
     - at_100hz = 7.2402, at_20khz = 25.323, peak_db = 25.324, fl_hz = 796.5, fh_hz = 4.0429e+05, reject_db = 18.082, fl_khz = 0.7965, fh_khz = 404.29
     - baseband_rejection, met on the schematic: 18.0825 dB (at least 10) at ss_low_rc trim_ota=0.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=3
     - at_100hz = -1.2604, at_20khz = 25.326, peak_db = 25.34, fl_hz = 2144.6, fh_hz = 4.0909e+05, reject_db = 26.586, fl_khz = 2.1446, fh_khz = 409.1
     - baseband_rejection, met on the schematic: 26.5861 dB (at least 10) at ss_low_rc trim_ota=3.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=1
     - fc_hz = 1132.2, phase_deg = -90.437, pm_deg = 89.563, fc_khz = 1.1322
     - loop_phase_margin, met on the schematic: 89.5633 deg (at least 55) at ss_low_rc trim_ota=1.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=0
     - fc_hz = 788.08, phase_deg = -90.412, pm_deg = 89.588, fc_khz = 0.78808
     - loop_phase_margin, met on the schematic: 89.588 deg (at least 55) at ss_low_rc trim_ota=0.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=3
     - fc_hz = 2110.7, phase_deg = -90.432, pm_deg = 89.568, fc_khz = 2.1107
     - loop_phase_margin, met on the schematic: 89.5679 deg (at least 55) at ss_low_rc trim_ota=3.0
   * - headroom
     - ss_low_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 570.93, tail_in_mv = 633.07, tail_q_mv = 570.93, tail_a_mv = 598.32, sat_mv = 341, out_low_mv = -61.429, out_high_mv = 217.28
     - gm_headroom, met on the schematic: 570.933 mV (at least 150) at ss_low_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 635.33, tail_in_mv = 666.53, tail_q_mv = 672.4, tail_a_mv = 635.33, sat_mv = 331.52, out_low_mv = -47.727, out_high_mv = 152.41
     - gm_headroom, met on the schematic: 635.325 mV (at least 150) at ss_low_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 483.39, tail_mv = 401.27, tail_in_mv = 595.94, tail_q_mv = 401.27, tail_a_mv = 560.19, sat_mv = 357.89, out_low_mv = -84.887, out_high_mv = 339.4
     - gm_headroom, met on the schematic: 401.268 mV (at least 150) at ss_low_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=1
     - f_unity = 726.96, ph_unity = -90.503, gain_db = 5.5525..5.5525, f_low = 808.82, f_high = 2.26e+05, pm_deg = 89.497, unity_khz = 0.72696, fc_khz = 13.52, flo_khz = 0.80882, fhi_khz = 226, q = 0.060039, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.4972 deg (at least 45) at ss_low_rc trim_bq=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=0
     - f_unity = 386.18, ph_unity = -90.483, gain_db = 4.0349..4.0349, f_low = 581.66, f_high = 1.5724e+05, pm_deg = 89.517, unity_khz = 0.38618, fc_khz = 9.5636, flo_khz = 0.58166, fhi_khz = 157.24, q = 0.061046, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.5171 deg (at least 45) at ss_low_rc trim_bq=0.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=3
     - f_unity = 1349.5, ph_unity = -90.464, gain_db = 8.2651..8.2651, f_low = 1373.6, f_high = 2.5861e+05, pm_deg = 89.536, unity_khz = 1.3495, fc_khz = 18.848, flo_khz = 1.3736, fhi_khz = 258.61, q = 0.073269, vref_v = 0.48338
     - biquad_stability, met on the schematic: 89.5358 deg (at least 45) at ss_low_rc trim_bq=3.0
   * - comparator_delay
     - ss_low_rc
     - code 01
     - vdd_final = 1.62, v_rise = 0.64882, v_fall = 0.63853, vr = 0.6, t_rise = 2.0999e-05, t_fall = 4.0502e-05, delay_rise_us = 0.99894, delay_fall_us = 0.50246
     - comparator_delay_rise, met on the schematic: 0.99894 us (at most 2) at ss_low_rc; comparator_delay_fall, met on the schematic: 0.50246 us (at most 2) at ss_low_rc
   * - detector_ac
     - ff_high_rc
     - trim_ota=1
     - at_100hz = 12.005, at_20khz = 27.01, peak_db = 27.027..27.027, fl_hz = 555.98, fh_hz = 2.3306e+05, reject_db = 15.005, fl_khz = 0.55598, fh_khz = 233.06
     - baseband_rejection, met on the schematic: 15.0053 dB (at least 10) at ff_high_rc trim_ota=1.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=0
     - at_100hz = 14.897, at_20khz = 27.013, peak_db = 27.037..27.037, fl_hz = 392.55, fh_hz = 2.3283e+05, reject_db = 12.115, fl_khz = 0.39255, fh_khz = 232.82
     - baseband_rejection, met on the schematic: 12.1153 dB (at least 10) at ff_high_rc trim_ota=0.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=3
     - at_100hz = 6.6983, at_20khz = 27.014, peak_db = 27.019..27.019, fl_hz = 1038.3, fh_hz = 2.3422e+05, reject_db = 20.316, fl_khz = 1.0383, fh_khz = 234.22
     - baseband_rejection, met on the schematic: 20.3156 dB (at least 10) at ff_high_rc trim_ota=3.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=1
     - fc_hz = 523.03, phase_deg = -87.558, pm_deg = 92.442, fc_khz = 0.52303
     - loop_phase_margin, met on the schematic: 92.4417 deg (at least 55) at ff_high_rc trim_ota=1.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=0
     - fc_hz = 362.23, phase_deg = -86.267, pm_deg = 93.733, fc_khz = 0.36223
     - loop_phase_margin, met on the schematic: 93.7332 deg (at least 55) at ff_high_rc trim_ota=0.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=3
     - fc_hz = 993.66, phase_deg = -88.914, pm_deg = 91.086, fc_khz = 0.99366
     - loop_phase_margin, met on the schematic: 91.0861 deg (at least 55) at ff_high_rc trim_ota=3.0
   * - headroom
     - ff_high_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 973.76, tail_in_mv = 1075.4, tail_q_mv = 973.76, tail_a_mv = 1038, sat_mv = 103.92, out_low_mv = -117.99, out_high_mv = 236.39
     - gm_headroom, met on the schematic: 973.758 mV (at least 150) at ff_high_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 1082.5, tail_in_mv = 1113.7, tail_q_mv = 1109.1, tail_a_mv = 1082.5, sat_mv = 81.714, out_low_mv = -99.254, out_high_mv = 126.15
     - gm_headroom, met on the schematic: 1082.55 mV (at least 150) at ff_high_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 717.34, tail_mv = 744.78, tail_in_mv = 1032.7, tail_q_mv = 744.78, tail_a_mv = 993.75, sat_mv = 113.74, out_low_mv = -154.8, out_high_mv = 418.83
     - gm_headroom, met on the schematic: 744.78 mV (at least 150) at ff_high_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=1
     - f_unity = 556.24, ph_unity = -89.841, gain_db = 7.4822..7.4823, f_low = 676.18, f_high = 1.6482e+05, pm_deg = 90.159, unity_khz = 0.55624, fc_khz = 10.557, flo_khz = 0.67618, fhi_khz = 164.82, q = 0.064316, vref_v = 0.71731
     - biquad_stability, met on the schematic: 90.159 deg (at least 45) at ff_high_rc trim_bq=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=0
     - f_unity = 296.41, ph_unity = -88.893, gain_db = 5.7237..5.7237, f_low = 619.15, f_high = 1.1679e+05, pm_deg = 91.107, unity_khz = 0.29641, fc_khz = 8.5034, flo_khz = 0.61915, fhi_khz = 116.79, q = 0.0732, vref_v = 0.71731
     - biquad_stability, met on the schematic: 91.1068 deg (at least 45) at ff_high_rc trim_bq=0.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=3
     - f_unity = 1011.3, ph_unity = -90.002, gain_db = 10.022..10.022, f_low = 1029, f_high = 1.8812e+05, pm_deg = 89.998, unity_khz = 1.0113, fc_khz = 13.913, flo_khz = 1.029, fhi_khz = 188.12, q = 0.074366, vref_v = 0.71731
     - biquad_stability, met on the schematic: 89.9977 deg (at least 45) at ff_high_rc trim_bq=3.0
   * - comparator_delay
     - ff_high_rc
     - code 01
     - vdd_final = 1.98, v_rise = 0.67234, v_fall = 0.65728, vr = 0.6, t_rise = 2.1523e-05, t_fall = 4.0451e-05, delay_rise_us = 1.5229, delay_fall_us = 0.45109
     - comparator_delay_rise, met on the schematic: 1.52288 us (at most 2) at ff_high_rc; comparator_delay_fall, met on the schematic: 0.45109 us (at most 2) at ff_high_rc
   * - headroom
     - tt
     - trim_bq=0 vref_ladder=1
     - vref_mv = 594.16, tail_mv = 848.09, tail_in_mv = 878.78, tail_q_mv = 880.53, tail_a_mv = 848.09, sat_mv = 277.6, out_low_mv = -71.194, out_high_mv = 163.38
     - gm_headroom, met on the schematic: 848.09 mV (at least 150) at tt trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - tt
     - trim_bq=3 vref_ladder=1
     - vref_mv = 594.16, tail_mv = 565.96, tail_in_mv = 803.96, tail_q_mv = 565.96, tail_a_mv = 768.57, sat_mv = 306.77, out_low_mv = -125.74, out_high_mv = 384.83
     - gm_headroom, met on the schematic: 565.955 mV (at least 150) at tt trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=0 vref_ladder=1
     - vref_mv = 645, tail_mv = 474.01, tail_in_mv = 505.26, tail_q_mv = 492.89, tail_a_mv = 474.01, sat_mv = 421.69, out_low_mv = -71.067, out_high_mv = 163.61
     - gm_headroom, met on the schematic: 474.012 mV (at least 150) at ss trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=3 vref_ladder=1
     - vref_mv = 645, tail_mv = 159.95, tail_in_mv = 432.61, tail_q_mv = 159.95, tail_a_mv = 399.21, sat_mv = 442.92, out_low_mv = -129.43, out_high_mv = 403.25
     - gm_headroom, met on the schematic: 159.952 mV (at least 150) at ss trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=0 vref_ladder=1
     - vref_mv = 537.56, tail_mv = 1262.9, tail_in_mv = 1292, tail_q_mv = 1305.5, tail_a_mv = 1262.9, sat_mv = 99.888, out_low_mv = -75.785, out_high_mv = 113.95
     - gm_headroom, met on the schematic: 1262.9 mV (at least 150) at ff trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=3 vref_ladder=1
     - vref_mv = 537.56, tail_mv = 1010.3, tail_in_mv = 1213.1, tail_q_mv = 1010.3, tail_a_mv = 1172.9, sat_mv = 150.9, out_low_mv = -111.14, out_high_mv = 350.75
     - gm_headroom, met on the schematic: 1010.33 mV (at least 150) at ff trim_bq=3.0 vref_ladder=1.0
   * - startup
     - tt
     - trim_ota=0 trim_bq=0
     - settle_ms = 6.8792, vg_end = 0.37709, error_end_mv = 0.94711
     - startup, met on the schematic: 6.87919 ms (at most 20) at tt trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss
     - trim_ota=0 trim_bq=0
     - settle_ms = 7.7791, vg_end = 0.42967, error_end_mv = 0.32508
     - startup, met on the schematic: 7.77907 ms (at most 20) at ss trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff
     - trim_ota=0 trim_bq=0
     - settle_ms = 4.6088, vg_end = 0.30804, error_end_mv = 1.0565
     - startup, met on the schematic: 4.60878 ms (at most 20) at ff trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_cold_high_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 7.3436, vg_end = 0.42968, error_end_mv = 0.27596
     - startup, met on the schematic: 7.3436 ms (at most 20) at ss_cold_high_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_hot_low_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 4.7684, vg_end = 0.30804, error_end_mv = 1.1303
     - startup, met on the schematic: 4.76839 ms (at most 20) at ff_hot_low_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_low_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 13.645, vg_end = 0.4297, error_end_mv = 0.33347
     - startup, met on the schematic: 13.645 ms (at most 20) at ss_low_rc trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_high_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 3.0504, vg_end = 0.30831, error_end_mv = 4.0745
     - startup, met on the schematic: 3.0504 ms (at most 20) at ff_high_rc trim_bq=0.0 trim_ota=0.0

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
