* detector baseband response to a source in series with the coil return
.include ../build/xschem/bias.spice
.include ../build/xschem/lmatch.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include detector_setup.inc
vbaseband lret 0 dc 0 ac 1
xmatch rfin src lret 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd 0 det_out vref vg vbpo ota


.ac dec 40 10 10meg

.control
run
let response_db = db(v(det_out))
meas ac at_100hz find response_db at=100
meas ac at_20khz find response_db at=20k
meas ac peak_db max response_db
let below_peak = response_db - peak_db
meas ac fl_hz when below_peak=-3 rise=1
meas ac fh_hz when below_peak=-3 fall=last
let reject_db = at_20khz - at_100hz
let fl_khz = fl_hz/1000
let fh_khz = fh_hz/1000
echo "reject_db = $&reject_db"
echo "peak_db = $&peak_db"
echo "fl_khz = $&fl_khz"
echo "fh_khz = $&fh_khz"
.endc
.end
