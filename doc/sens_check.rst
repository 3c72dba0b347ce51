Sensitivity solver check
========================

Written by ``make sens-check`` on commit 7e45f59 (schematic
netlists, ``signoff sim signoff/biowur.toml sens -D sens_deck=sens_check``).
The deck shares benches/sens_setup.inc, and so every solver setting, with
the sign-off deck benches/sens.sp. It runs the sign-off transient at
-52 dBm, the same 6 dB higher (``slope`` must be 2 dB per dB within 0.1),
and the same with every step at most half the mean step that the
sign-off run takes while the carrier is on (``step_change_db`` must be
under 0.1 dB in magnitude).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Settings
     - Figures
     - Rows
   * - sens_check
     - tt
     - code 01
     - mark = 0.59829..0.61692, space = 0.58704..0.59098, sens_dbm = -54.726, slope = 1.9896, step_change_db = -0.29255, mark_step_ps = 32.447, snr_db = 17.451, noise_uv = 1013.8, signal_mv = 7.5603
     - sensitivity, met on the schematic: -54.7257 dBm (at most -38) at tt; sensitivity_stretch, met on the schematic: -54.7257 dBm (at most -44) at tt
   * - sens_check
     - ss
     - code 01
     - mark = 0.64993..0.67005, space = 0.63723..0.64162, sens_dbm = -54.919, slope = 1.9889, step_change_db = 0.041095, mark_step_ps = 32.536, snr_db = 17.838, noise_uv = 1065.6, signal_mv = 8.3079
     - sensitivity, met on the schematic: -54.9189 dBm (at most -38) at ss; sensitivity_stretch, met on the schematic: -54.9189 dBm (at most -44) at ss
   * - sens_check
     - ff
     - code 01
     - mark = 0.53906..0.55186, space = 0.53178..0.53449, sens_dbm = -53.438, slope = 2.0003, step_change_db = -0.84596, mark_step_ps = 32.404, snr_db = 14.876, noise_uv = 909.44, signal_mv = 5.0419
     - sensitivity, met on the schematic: -53.4382 dBm (at most -38) at ff; sensitivity_stretch, met on the schematic: -53.4382 dBm (at most -44) at ff
