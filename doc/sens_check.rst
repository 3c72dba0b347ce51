Sensitivity solver check
========================

Written by ``make sens-check`` on commit 16aefc3 (schematic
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
     - none
     - did not run: unparsed figure 'ngspice: Error: no such function as sum,' in 'sens tt: ngspice: Error: no such function as sum,, Error: TSTOP is invalid, must be greater than zero. and 2 more; see build/signoff/sens_check.tt/spec/sens/tt/run.log'; exit code 1
   * - sens_check
     - ss
     - code 01
     - none
     - did not run: unparsed figure 'ngspice: Error: no such function as sum,' in 'sens ss: ngspice: Error: no such function as sum,, Error: TSTOP is invalid, must be greater than zero. and 2 more; see build/signoff/sens_check.ss/spec/sens/ss/run.log'; exit code 1
   * - sens_check
     - ff
     - code 01
     - none
     - did not run: unparsed figure 'ngspice: Error: no such function as sum,' in 'sens ff: ngspice: Error: no such function as sum,, Error: TSTOP is invalid, must be greater than zero. and 2 more; see build/signoff/sens_check.ff/spec/sens/ff/run.log'; exit code 1
