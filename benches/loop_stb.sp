* detector feedback loop gain, broken at the OTA input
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
xmatch rfin src 0 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector

* the inductor closes the loop at DC and opens it for AC
lbreak det_out sense 1e6
cinject sense inject 1
vinject inject 0 dc 0 ac 1
xota vdd 0 sense vref vg vbpo ota

* next stages
xbiquad vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 ibq4 ibq5 ibq5 ibq5 ibq5 biquad
xcomparator vdd 0 bq_out vref wake ibc comparator
cwake wake 0 50f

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
