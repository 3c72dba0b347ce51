Sensitivity solver check
========================

Written by ``make sens-check`` on commit 2c4b89f (schematic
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
     - mark = 0.59637..0.61308, space = 0.58893..0.5906, sens_dbm = -51.921, slope = 2.0053, step_change_db = -0.39497, mark_step_ps = 32.396, snr_db = 11.842, noise_uv = 1546.2, signal_mv = 6.0445
     - sensitivity, met on the schematic: -51.9208 dBm (at most -38) at tt; sensitivity_stretch, met on the schematic: -51.9208 dBm (at most -44) at tt
   * - sens_check
     - ss
     - code 01
     - mark = 0.65446..0.6731, space = 0.64523..0.64753, sens_dbm = -52.127, slope = 1.9997, step_change_db = -0.057, mark_step_ps = 32.536, snr_db = 12.253, noise_uv = 1708.4, signal_mv = 7.0021
     - sensitivity, met on the schematic: -52.1265 dBm (at most -38) at ss; sensitivity_stretch, met on the schematic: -52.1265 dBm (at most -44) at ss
   * - sens_check
     - ff
     - code 01
     - mark = 0.52364..0.5353, space = 0.51877..0.52002, sens_dbm = -51.063, slope = 2.0073, step_change_db = -1.1555, mark_step_ps = 32.396, snr_db = 10.127, noise_uv = 1287.3, signal_mv = 4.1304
     - sensitivity, met on the schematic: -51.0633 dBm (at most -38) at ff; sensitivity_stretch, met on the schematic: -51.0633 dBm (at most -44) at ff
