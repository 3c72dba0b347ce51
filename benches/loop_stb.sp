* detector feedback loop gain, broken at the OTA input
.include ../build/xschem/bias.spice
.include ../build/xschem/lmatch.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include detector_setup.inc
xmatch rfin src 0 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector

* the inductor closes the loop at DC and opens it for AC
lbreak det_out sense 1e6
cinject sense inject 1
vinject inject 0 dc 0 ac 1
xota vdd 0 sense vref vg vbpo ota


.ac dec 40 1 10meg

.control
run
let loop = -v(det_out)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac fc_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_deg
let fc_khz = fc_hz/1000
echo "pm_deg = $&pm_deg"
echo "fc_khz = $&fc_khz"
.endc
.end
