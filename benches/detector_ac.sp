* detector baseband response to a source in series with the coil return
.include ../build/xschem/bias.spice
.include ../build/xschem/lmatch.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

vdd vdd 0 {vdd}
iref vdd iref 100n
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 ibq4 ibq5 bias

rsource rfin 0 50
cpad rfin 0 200f
vbaseband lret 0 dc 0 ac 1
xmatch rfin src lret 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd 0 det_out vref vg vbpo ota

* next stages
xbiquad vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 ibq4 ibq5 ibq5 ibq5 ibq5 biquad
xcomparator vdd 0 bq_out vref wake ibc comparator
cwake wake 0 50f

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
