* baseband response at DET_OUT and BQ_OUT to a source in series with the coil return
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
save v(det_out) v(bq_out)
run
let det_db = db(v(det_out))
let bq_db = db(v(bq_out))

meas ac det_peak max det_db
let det_below = det_db - det_peak
meas ac det_fl when det_below=-3 rise=1
meas ac det_fh when det_below=-3 fall=last

meas ac bq_peak max bq_db
let bq_below = bq_db - bq_peak
meas ac bq_fl when bq_below=-3 rise=1
meas ac bq_fh when bq_below=-3 fall=last

let det_peak_db = det_peak
let det_fl_khz = det_fl/1000
let det_fh_khz = det_fh/1000
let bq_peak_db = bq_peak
let bq_fl_khz = bq_fl/1000
let bq_fh_khz = bq_fh/1000
echo "det_peak_db = $&det_peak_db"
echo "det_fl_khz = $&det_fl_khz"
echo "det_fh_khz = $&det_fh_khz"
echo "bq_peak_db = $&bq_peak_db"
echo "bq_fl_khz = $&bq_fl_khz"
echo "bq_fh_khz = $&bq_fh_khz"

set wr_singlescale
set wr_vecnames
wrdata baseband_response.txt det_db bq_db
.endc
.end
