Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges,
run by ``make crossings`` on commit a7b50de (``signoff sim`` on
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
     - at_100hz = 5.5976, at_20khz = 27.788, peak_db = 27.789..27.789, fl_hz = 1290.6, fh_hz = 2.5427e+05, reject_db = 22.191, fl_khz = 1.2906, fh_khz = 254.27
     - baseband_rejection, met on the schematic: 22.1906 dB (at least 10) at ss_cold_high_vdd trim_ota=1.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=0
     - at_100hz = 8.6913, at_20khz = 27.779, peak_db = 27.785..27.785, fl_hz = 898.61, fh_hz = 2.5314e+05, reject_db = 19.088, fl_khz = 0.89861, fh_khz = 253.14
     - baseband_rejection, met on the schematic: 19.0878 dB (at least 10) at ss_cold_high_vdd trim_ota=0.0
   * - detector_ac
     - ss_cold_high_vdd
     - trim_ota=3
     - at_100hz = 0.2406, at_20khz = 27.789, peak_db = 27.796..27.796, fl_hz = 2395.6, fh_hz = 2.5665e+05, reject_db = 27.548, fl_khz = 2.3956, fh_khz = 256.65
     - baseband_rejection, met on the schematic: 27.5483 dB (at least 10) at ss_cold_high_vdd trim_ota=3.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=1
     - fc_hz = 1265.7, phase_deg = -90.451, pm_deg = 89.549, fc_khz = 1.2657
     - loop_phase_margin, met on the schematic: 89.5491 deg (at least 55) at ss_cold_high_vdd trim_ota=1.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=0
     - fc_hz = 884.15, phase_deg = -90.482, pm_deg = 89.518, fc_khz = 0.88415
     - loop_phase_margin, met on the schematic: 89.5181 deg (at least 55) at ss_cold_high_vdd trim_ota=0.0
   * - loop_stb
     - ss_cold_high_vdd
     - trim_ota=3
     - fc_hz = 2354.4, phase_deg = -90.465, pm_deg = 89.535, fc_khz = 2.3544
     - loop_phase_margin, met on the schematic: 89.535 deg (at least 55) at ss_cold_high_vdd trim_ota=3.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 652.32, tail_mv = 719.74, tail_in_mv = 823.89, tail_q_mv = 719.74, tail_a_mv = 789.05, sat_mv = 441.01, out_low_mv = -90.714, out_high_mv = 248.26
     - gm_headroom, met on the schematic: 719.741 mV (at least 150) at ss_cold_high_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 652.32, tail_mv = 825.89, tail_in_mv = 858.02, tail_q_mv = 843.81, tail_a_mv = 825.89, sat_mv = 424.11, out_low_mv = -68.969, out_high_mv = 164.57
     - gm_headroom, met on the schematic: 825.887 mV (at least 150) at ss_cold_high_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_cold_high_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 652.32, tail_mv = 506.75, tail_in_mv = 785.43, tail_q_mv = 506.75, tail_a_mv = 751.11, sat_mv = 447.57, out_low_mv = -125.12, out_high_mv = 405.76
     - gm_headroom, met on the schematic: 506.749 mV (at least 150) at ss_cold_high_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=1
     - f_unity = 584.56, ph_unity = -90.265, gain_db = 7.0442..7.0442, f_low = 632.87, f_high = 1.8711e+05, pm_deg = 89.735, unity_khz = 0.58456, fc_khz = 10.882, flo_khz = 0.63287, fhi_khz = 187.11, q = 0.058355, vref_v = 0.6523
     - biquad_stability, met on the schematic: 89.7348 deg (at least 45) at ss_cold_high_vdd trim_bq=1.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=0
     - f_unity = 311.89, ph_unity = -90.297, gain_db = 5.5084..5.5084, f_low = 488.77, f_high = 1.3492e+05, pm_deg = 89.703, unity_khz = 0.31189, fc_khz = 8.1205, flo_khz = 0.48877, fhi_khz = 134.92, q = 0.060408, vref_v = 0.6523
     - biquad_stability, met on the schematic: 89.7034 deg (at least 45) at ss_cold_high_vdd trim_bq=0.0
   * - biquad_stb
     - ss_cold_high_vdd
     - trim_bq=3
     - f_unity = 1078.6, ph_unity = -90.173, gain_db = 9.8826, f_low = 1089.6, f_high = 1.9557e+05, pm_deg = 89.828, unity_khz = 1.0786, fc_khz = 14.598, flo_khz = 1.0896, fhi_khz = 195.57, q = 0.075061, vref_v = 0.6523
     - biquad_stability, met on the schematic: 89.8275 deg (at least 45) at ss_cold_high_vdd trim_bq=3.0
   * - comparator_delay
     - ss_cold_high_vdd
     - code 01
     - vdd_final = 1.98, v_rise = 0.66344, v_fall = 0.64997, vr = 0.6, t_rise = 2.1183e-05, t_fall = 4.051e-05, delay_rise_us = 1.1834, delay_fall_us = 0.51047
     - comparator_delay_rise, met on the schematic: 1.18337 us (at most 2) at ss_cold_high_vdd; comparator_delay_fall, met on the schematic: 0.51047 us (at most 2) at ss_cold_high_vdd
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=1
     - at_100hz = 10.456, at_20khz = 24.518, peak_db = 24.524..24.524, fl_hz = 495.61, fh_hz = 3.6934e+05, reject_db = 14.062, fl_khz = 0.49561, fh_khz = 369.34
     - baseband_rejection, met on the schematic: 14.0621 dB (at least 10) at ff_hot_low_vdd trim_ota=1.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=0
     - at_100hz = 13.441, at_20khz = 24.506, peak_db = 24.518..24.518, fl_hz = 344.2, fh_hz = 3.6872e+05, reject_db = 11.065, fl_khz = 0.34419, fh_khz = 368.72
     - baseband_rejection, met on the schematic: 11.0652 dB (at least 10) at ff_hot_low_vdd trim_ota=0.0
   * - detector_ac
     - ff_hot_low_vdd
     - trim_ota=3
     - at_100hz = 5.0284, at_20khz = 24.535, peak_db = 24.535..24.535, fl_hz = 941.55, fh_hz = 3.7123e+05, reject_db = 19.506, fl_khz = 0.94155, fh_khz = 371.23
     - baseband_rejection, met on the schematic: 19.5065 dB (at least 10) at ff_hot_low_vdd trim_ota=3.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=1
     - fc_hz = 488.11, phase_deg = -89.969, pm_deg = 90.031, fc_khz = 0.48811
     - loop_phase_margin, met on the schematic: 90.0313 deg (at least 55) at ff_hot_low_vdd trim_ota=1.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=0
     - fc_hz = 338, phase_deg = -89.741, pm_deg = 90.26, fc_khz = 0.338
     - loop_phase_margin, met on the schematic: 90.2595 deg (at least 55) at ff_hot_low_vdd trim_ota=0.0
   * - loop_stb
     - ff_hot_low_vdd
     - trim_ota=3
     - fc_hz = 926.7, phase_deg = -90.217, pm_deg = 89.783, fc_khz = 0.9267
     - loop_phase_margin, met on the schematic: 89.7828 deg (at least 55) at ff_hot_low_vdd trim_ota=3.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=1 vref_ladder=1
     - vref_mv = 531.14, tail_mv = 842.01, tail_in_mv = 900.8, tail_q_mv = 842.01, tail_a_mv = 864.76, sat_mv = 128.49, out_low_mv = -87.146, out_high_mv = 203.49
     - gm_headroom, met on the schematic: 842.009 mV (at least 150) at ff_hot_low_vdd trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=0 vref_ladder=1
     - vref_mv = 531.14, tail_mv = 910.02, tail_in_mv = 938.45, tail_q_mv = 952.89, tail_a_mv = 910.02, sat_mv = 98.665, out_low_mv = -76.616, out_high_mv = 113.25
     - gm_headroom, met on the schematic: 910.023 mV (at least 150) at ff_hot_low_vdd trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_hot_low_vdd
     - trim_bq=3 vref_ladder=1
     - vref_mv = 531.14, tail_mv = 659.59, tail_in_mv = 859.56, tail_q_mv = 659.59, tail_a_mv = 820.01, sat_mv = 148.8, out_low_mv = -112.92, out_high_mv = 348.38
     - gm_headroom, met on the schematic: 659.593 mV (at least 150) at ff_hot_low_vdd trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=1
     - f_unity = 671.09, ph_unity = -90.128, gain_db = 6.1929..6.1929, f_low = 899.17, f_high = 2.2171e+05, pm_deg = 89.872, unity_khz = 0.67109, fc_khz = 14.119, flo_khz = 0.89917, fhi_khz = 221.71, q = 0.063943, vref_v = 0.53113
     - biquad_stability, met on the schematic: 89.8722 deg (at least 45) at ff_hot_low_vdd trim_bq=1.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=0
     - f_unity = 358.11, ph_unity = -89.444, gain_db = 4.3887..4.3887, f_low = 802.43, f_high = 1.5257e+05, pm_deg = 90.556, unity_khz = 0.35811, fc_khz = 11.065, flo_khz = 0.80243, fhi_khz = 152.57, q = 0.072906, vref_v = 0.53113
     - biquad_stability, met on the schematic: 90.5559 deg (at least 45) at ff_hot_low_vdd trim_bq=0.0
   * - biquad_stb
     - ff_hot_low_vdd
     - trim_bq=3
     - f_unity = 1229.7, ph_unity = -90.207, gain_db = 8.3848..8.3848, f_low = 1257, f_high = 2.8463e+05, pm_deg = 89.793, unity_khz = 1.2297, fc_khz = 18.915, flo_khz = 1.257, fhi_khz = 284.63, q = 0.066751, vref_v = 0.53113
     - biquad_stability, met on the schematic: 89.7925 deg (at least 45) at ff_hot_low_vdd trim_bq=3.0
   * - comparator_delay
     - ff_hot_low_vdd
     - code 01
     - vdd_final = 1.62, v_rise = 0.65601, v_fall = 0.64468, vr = 0.6, t_rise = 2.1267e-05, t_fall = 4.0438e-05, delay_rise_us = 1.2674, delay_fall_us = 0.43784
     - comparator_delay_rise, met on the schematic: 1.26742 us (at most 2) at ff_hot_low_vdd; comparator_delay_fall, met on the schematic: 0.43784 us (at most 2) at ff_hot_low_vdd
   * - detector_ac
     - ss_low_rc
     - trim_ota=1
     - at_100hz = 3.9963, at_20khz = 25.445, peak_db = 25.445..25.445, fl_hz = 1179.5, fh_hz = 4.0566e+05, reject_db = 21.449, fl_khz = 1.1795, fh_khz = 405.66
     - baseband_rejection, met on the schematic: 21.4489 dB (at least 10) at ss_low_rc trim_ota=1.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=0
     - at_100hz = 7.1071, at_20khz = 25.439, peak_db = 25.439..25.44, fl_hz = 820.38, fh_hz = 4.0425e+05, reject_db = 18.332, fl_khz = 0.82038, fh_khz = 404.25
     - baseband_rejection, met on the schematic: 18.3316 dB (at least 10) at ss_low_rc trim_ota=0.0
   * - detector_ac
     - ss_low_rc
     - trim_ota=3
     - at_100hz = -1.3771, at_20khz = 25.44, peak_db = 25.455..25.455, fl_hz = 2201.4, fh_hz = 4.0912e+05, reject_db = 26.817, fl_khz = 2.2014, fh_khz = 409.12
     - baseband_rejection, met on the schematic: 26.8167 dB (at least 10) at ss_low_rc trim_ota=3.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=1
     - fc_hz = 1165.2, phase_deg = -90.444, pm_deg = 89.556, fc_khz = 1.1652
     - loop_phase_margin, met on the schematic: 89.5563 deg (at least 55) at ss_low_rc trim_ota=1.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=0
     - fc_hz = 811.62, phase_deg = -90.416, pm_deg = 89.584, fc_khz = 0.81162
     - loop_phase_margin, met on the schematic: 89.5836 deg (at least 55) at ss_low_rc trim_ota=0.0
   * - loop_stb
     - ss_low_rc
     - trim_ota=3
     - fc_hz = 2169.5, phase_deg = -90.453, pm_deg = 89.547, fc_khz = 2.1695
     - loop_phase_margin, met on the schematic: 89.5467 deg (at least 55) at ss_low_rc trim_ota=3.0
   * - headroom
     - ss_low_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 472.04, tail_mv = 581.82, tail_in_mv = 643.83, tail_q_mv = 581.82, tail_a_mv = 609.62, sat_mv = 329.82, out_low_mv = -62.545, out_high_mv = 217.99
     - gm_headroom, met on the schematic: 581.823 mV (at least 150) at ss_low_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 472.04, tail_mv = 646.6, tail_in_mv = 677.32, tail_q_mv = 683.34, tail_a_mv = 646.6, sat_mv = 320.38, out_low_mv = -48.463, out_high_mv = 153.06
     - gm_headroom, met on the schematic: 646.604 mV (at least 150) at ss_low_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss_low_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 472.04, tail_mv = 412.08, tail_in_mv = 606.67, tail_q_mv = 412.08, tail_a_mv = 571.5, sat_mv = 346.65, out_low_mv = -86.657, out_high_mv = 340.18
     - gm_headroom, met on the schematic: 412.084 mV (at least 150) at ss_low_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=1
     - f_unity = 726.03, ph_unity = -90.511, gain_db = 5.474..5.474, f_low = 794.74, f_high = 2.2146e+05, pm_deg = 89.489, unity_khz = 0.72603, fc_khz = 13.267, flo_khz = 0.79474, fhi_khz = 221.46, q = 0.060121, vref_v = 0.47203
     - biquad_stability, met on the schematic: 89.4892 deg (at least 45) at ss_low_rc trim_bq=1.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=0
     - f_unity = 385.75, ph_unity = -90.485, gain_db = 3.9258..3.9258, f_low = 561.64, f_high = 1.5451e+05, pm_deg = 89.515, unity_khz = 0.38575, fc_khz = 9.3154, flo_khz = 0.56164, fhi_khz = 154.51, q = 0.060511, vref_v = 0.47203
     - biquad_stability, met on the schematic: 89.5149 deg (at least 45) at ss_low_rc trim_bq=0.0
   * - biquad_stb
     - ss_low_rc
     - trim_bq=3
     - f_unity = 1347.3, ph_unity = -90.485, gain_db = 8.2525..8.2525, f_low = 1371.5, f_high = 2.5079e+05, pm_deg = 89.515, unity_khz = 1.3473, fc_khz = 18.546, flo_khz = 1.3715, fhi_khz = 250.79, q = 0.074359, vref_v = 0.47203
     - biquad_stability, met on the schematic: 89.5154 deg (at least 45) at ss_low_rc trim_bq=3.0
   * - comparator_delay
     - ss_low_rc
     - code 01
     - vdd_final = 1.62, v_rise = 0.64882, v_fall = 0.63853, vr = 0.6, t_rise = 2.0999e-05, t_fall = 4.0502e-05, delay_rise_us = 0.99894, delay_fall_us = 0.50246
     - comparator_delay_rise, met on the schematic: 0.99894 us (at most 2) at ss_low_rc; comparator_delay_fall, met on the schematic: 0.50246 us (at most 2) at ss_low_rc
   * - detector_ac
     - ff_high_rc
     - trim_ota=1
     - at_100hz = 11.81, at_20khz = 26.946, peak_db = 26.963..26.963, fl_hz = 564.47, fh_hz = 2.335e+05, reject_db = 15.137, fl_khz = 0.56447, fh_khz = 233.5
     - baseband_rejection, met on the schematic: 15.1366 dB (at least 10) at ff_high_rc trim_ota=1.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=0
     - at_100hz = 14.7, at_20khz = 26.951, peak_db = 26.974..26.974, fl_hz = 398.85, fh_hz = 2.3328e+05, reject_db = 12.251, fl_khz = 0.39885, fh_khz = 233.28
     - baseband_rejection, met on the schematic: 12.2511 dB (at least 10) at ff_high_rc trim_ota=0.0
   * - detector_ac
     - ff_high_rc
     - trim_ota=3
     - at_100hz = 6.5115, at_20khz = 26.949, peak_db = 26.954..26.954, fl_hz = 1052.7, fh_hz = 2.3466e+05, reject_db = 20.437, fl_khz = 1.0527, fh_khz = 234.66
     - baseband_rejection, met on the schematic: 20.4373 dB (at least 10) at ff_high_rc trim_ota=3.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=1
     - fc_hz = 529.11, phase_deg = -87.329, pm_deg = 92.671, fc_khz = 0.52911
     - loop_phase_margin, met on the schematic: 92.6713 deg (at least 55) at ff_high_rc trim_ota=1.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=0
     - fc_hz = 366.33, phase_deg = -85.942, pm_deg = 94.058, fc_khz = 0.36633
     - loop_phase_margin, met on the schematic: 94.0575 deg (at least 55) at ff_high_rc trim_ota=0.0
   * - loop_stb
     - ff_high_rc
     - trim_ota=3
     - fc_hz = 1005.7, phase_deg = -88.788, pm_deg = 91.212, fc_khz = 1.0057
     - loop_phase_margin, met on the schematic: 91.2118 deg (at least 55) at ff_high_rc trim_ota=3.0
   * - headroom
     - ff_high_rc
     - trim_bq=1 vref_ladder=1
     - vref_mv = 728.92, tail_mv = 962.64, tail_in_mv = 1064.5, tail_q_mv = 962.64, tail_a_mv = 1026.4, sat_mv = 105.56, out_low_mv = -115.95, out_high_mv = 235.78
     - gm_headroom, met on the schematic: 962.641 mV (at least 150) at ff_high_rc trim_bq=1.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=0 vref_ladder=1
     - vref_mv = 728.92, tail_mv = 1071, tail_in_mv = 1102.8, tail_q_mv = 1098, tail_a_mv = 1071, sat_mv = 82.731, out_low_mv = -97.888, out_high_mv = 125.64
     - gm_headroom, met on the schematic: 1071.05 mV (at least 150) at ff_high_rc trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff_high_rc
     - trim_bq=3 vref_ladder=1
     - vref_mv = 728.92, tail_mv = 733.72, tail_in_mv = 1021.9, tail_q_mv = 733.72, tail_a_mv = 982.21, sat_mv = 116.35, out_low_mv = -151.7, out_high_mv = 418.13
     - gm_headroom, met on the schematic: 733.718 mV (at least 150) at ff_high_rc trim_bq=3.0 vref_ladder=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=1
     - f_unity = 556.67, ph_unity = -89.832, gain_db = 7.504..7.504, f_low = 678.85, f_high = 1.6418e+05, pm_deg = 90.168, unity_khz = 0.55667, fc_khz = 10.557, flo_khz = 0.67885, fhi_khz = 164.18, q = 0.064569, vref_v = 0.7289
     - biquad_stability, met on the schematic: 90.1684 deg (at least 45) at ff_high_rc trim_bq=1.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=0
     - f_unity = 296.55, ph_unity = -88.862, gain_db = 5.7444..5.7444, f_low = 622.19, f_high = 1.1632e+05, pm_deg = 91.138, unity_khz = 0.29655, fc_khz = 8.5071, flo_khz = 0.62219, fhi_khz = 116.32, q = 0.073531, vref_v = 0.7289
     - biquad_stability, met on the schematic: 91.138 deg (at least 45) at ff_high_rc trim_bq=0.0
   * - biquad_stb
     - ff_high_rc
     - trim_bq=3
     - f_unity = 1012.2, ph_unity = -89.998, gain_db = 10.032..10.032, f_low = 1030.2, f_high = 1.8792e+05, pm_deg = 90.002, unity_khz = 1.0122, fc_khz = 13.914, flo_khz = 1.0302, fhi_khz = 187.92, q = 0.074448, vref_v = 0.7289
     - biquad_stability, met on the schematic: 90.0018 deg (at least 45) at ff_high_rc trim_bq=3.0
   * - comparator_delay
     - ff_high_rc
     - code 01
     - vdd_final = 1.98, v_rise = 0.67234, v_fall = 0.65728, vr = 0.6, t_rise = 2.1523e-05, t_fall = 4.0451e-05, delay_rise_us = 1.5229, delay_fall_us = 0.45109
     - comparator_delay_rise, met on the schematic: 1.52288 us (at most 2) at ff_high_rc; comparator_delay_fall, met on the schematic: 0.45109 us (at most 2) at ff_high_rc
   * - headroom
     - tt
     - trim_bq=0 vref_ladder=1
     - vref_mv = 592.82, tail_mv = 849.43, tail_in_mv = 881.23, tail_q_mv = 881.83, tail_a_mv = 849.43, sat_mv = 281.36, out_low_mv = -66.352, out_high_mv = 163.44
     - gm_headroom, met on the schematic: 849.428 mV (at least 150) at tt trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - tt
     - trim_bq=3 vref_ladder=1
     - vref_mv = 592.82, tail_mv = 567.25, tail_in_mv = 806.58, tail_q_mv = 567.25, tail_a_mv = 769.91, sat_mv = 315.1, out_low_mv = -116.28, out_high_mv = 384.88
     - gm_headroom, met on the schematic: 567.253 mV (at least 150) at tt trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=0 vref_ladder=1
     - vref_mv = 629.86, tail_mv = 489.06, tail_in_mv = 520.17, tail_q_mv = 507.51, tail_a_mv = 489.06, sat_mv = 422.46, out_low_mv = -70.146, out_high_mv = 164.43
     - gm_headroom, met on the schematic: 489.057 mV (at least 150) at ss trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ss
     - trim_bq=3 vref_ladder=1
     - vref_mv = 629.86, tail_mv = 174.01, tail_in_mv = 447.51, tail_q_mv = 174.01, tail_a_mv = 414.28, sat_mv = 444.29, out_low_mv = -127.96, out_high_mv = 404.17
     - gm_headroom, met on the schematic: 174.013 mV (at least 150) at ss trim_bq=3.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=0 vref_ladder=1
     - vref_mv = 546.25, tail_mv = 1254.3, tail_in_mv = 1283, tail_q_mv = 1297.5, tail_a_mv = 1254.3, sat_mv = 97.976, out_low_mv = -78.316, out_high_mv = 113.27
     - gm_headroom, met on the schematic: 1254.33 mV (at least 150) at ff trim_bq=0.0 vref_ladder=1.0
   * - headroom
     - ff
     - trim_bq=3 vref_ladder=1
     - vref_mv = 546.25, tail_mv = 1002.2, tail_in_mv = 1204.1, tail_q_mv = 1002.2, tail_a_mv = 1164.3, sat_mv = 147.33, out_low_mv = -115.45, out_high_mv = 349.96
     - gm_headroom, met on the schematic: 1002.22 mV (at least 150) at ff trim_bq=3.0 vref_ladder=1.0
   * - startup
     - tt
     - trim_ota=0 trim_bq=0
     - settle_ms = 6.2211, vg_end = 0.3788, error_end_mv = 0.9612
     - startup, met on the schematic: 6.22112 ms (at most 20) at tt trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss
     - trim_ota=0 trim_bq=0
     - settle_ms = 7.0133, vg_end = 0.43161, error_end_mv = 0.3481
     - startup, met on the schematic: 7.01331 ms (at most 20) at ss trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff
     - trim_ota=0 trim_bq=0
     - settle_ms = 4.2402, vg_end = 0.30967, error_end_mv = 0.9894
     - startup, met on the schematic: 4.24017 ms (at most 20) at ff trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_cold_high_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 6.5534, vg_end = 0.4308, error_end_mv = 0.28099
     - startup, met on the schematic: 6.55343 ms (at most 20) at ss_cold_high_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_hot_low_vdd
     - trim_ota=0 trim_bq=0
     - settle_ms = 4.3485, vg_end = 0.31037, error_end_mv = 1.2692
     - startup, met on the schematic: 4.34853 ms (at most 20) at ff_hot_low_vdd trim_bq=0.0 trim_ota=0.0
   * - startup
     - ss_low_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 13.02, vg_end = 0.43166, error_end_mv = 0.35883
     - startup, met on the schematic: 13.0196 ms (at most 20) at ss_low_rc trim_bq=0.0 trim_ota=0.0
   * - startup
     - ff_high_rc
     - trim_ota=0 trim_bq=0
     - settle_ms = 2.5102, vg_end = 0.30994, error_end_mv = 4.5065
     - startup, met on the schematic: 2.51023 ms (at most 20) at ff_high_rc trim_bq=0.0 trim_ota=0.0
Whole chain
-----------

The whole chain's RF transients (``decode_weak`` at -36 dBm with its four
mismatch samples, ``decode_strong`` at -10 dBm with nominal devices), run by
``make crossings-chain`` on commit a7b50de with the detector and OTA
extracted from their layout and the other blocks schematic. Sample 0 is the
nominal device set. The figures are the deck's own lines in each run's log.
The 16 runs took 58 minutes of wall time and
101 CPU minutes on two cores.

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
     - 2.15681
     - 1.77364
     - 143.954
   * - decode_weak
     - ff_hot_low_vdd
     - 1
     - 1
     - 2.2228
     - 1.77404
     - 117.804
   * - decode_weak
     - ff_hot_low_vdd
     - 2
     - 1
     - 2.16494
     - 1.67356
     - 127.192
   * - decode_weak
     - ff_hot_low_vdd
     - 3
     - 1
     - 2.0273
     - 1.83364
     - 162.975
   * - decode_weak
     - ff_hot_low_vdd
     - 4
     - 1
     - 2.27655
     - 1.82635
     - 155.938
   * - decode_weak
     - ff_high_rc
     - 0
     - 1
     - 2.67954
     - 2.34106
     - 180.91
   * - decode_weak
     - ff_high_rc
     - 1
     - 1
     - 2.80685
     - 2.28609
     - 148.302
   * - decode_weak
     - ff_high_rc
     - 2
     - 1
     - 2.71085
     - 2.20714
     - 161.062
   * - decode_weak
     - ff_high_rc
     - 3
     - 1
     - 2.50356
     - 2.44812
     - 206.243
   * - decode_weak
     - ff_high_rc
     - 4
     - 1
     - 2.78848
     - 2.42413
     - 195.899
   * - decode_weak
     - ss_low_rc
     - 0
     - 1
     - 1.66926
     - 2.11341
     - 169.88
   * - decode_weak
     - ss_low_rc
     - 1
     - 1
     - 1.73486
     - 2.15537
     - 135.12
   * - decode_weak
     - ss_low_rc
     - 2
     - 1
     - 1.704
     - 2.06435
     - 148.926
   * - decode_weak
     - ss_low_rc
     - 3
     - 1
     - 1.60077
     - 2.14833
     - 194.697
   * - decode_weak
     - ss_low_rc
     - 4
     - 1
     - 1.78543
     - 2.30133
     - 191.463
   * - decode_strong
     - ss_cold_high_vdd
     - 0
     - 1
     - 1.33067
     - 3.33646
     - 278.205

``signoff sim crossings/crossings.toml decode_weak --corner ff_hot_low_vdd,ff_high_rc,ss_low_rc --out build/crossings/chain/decode_weak``

- decode_mismatch, met on the schematic: 1 (at least 1) at ff_hot_low_vdd sample 1; 12 values from 1 to 1
- decode_tt, met on the schematic: 1 (at least 1) at ff_hot_low_vdd; 3 values from 1 to 1
- decode_corners, met on the schematic: 1 (at least 1) at ff_hot_low_vdd; 3 values from 1 to 1

``signoff sim crossings/crossings.toml decode_strong --corner ss_cold_high_vdd --out build/crossings/chain/decode_strong``

- decode_strong, met on the schematic: 1 (at least 1) at ss_cold_high_vdd
