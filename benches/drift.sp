* BQ_OUT's idle level against VREF and the comparator's static rising trip against VTHR
* The drift run (make datasheet-runs) includes this deck after a header with the
* temperature, supply and mismatch seed of each case.
.include ../spice/biquad.spice

vdd vdd 0 {vdd}
iref vdd iref 100n
.param trim_ota=1 trim_bq=1
etrim0 trim0 0 vdd 0 {trim_ota-2*floor(trim_ota/2)}
etrim1 trim1 0 vdd 0 {floor(trim_ota/2)}
etrim2 trim2 0 vdd 0 {trim_bq-2*floor(trim_bq/2)}
etrim3 trim3 0 vdd 0 {floor(trim_bq/2)}
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias

* front end idle, no carrier
rsource rfin 0 50
cpad rfin 0 200f
xmatch rfin src 0 0 lmatch
xdet vdd 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd 0 det_out vref vg vbpo ota
xbq vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 biquad

* comparator on its own input, held 60 mV below its rising tap and then
* ramped from 20 mV below it at 5 uV/us; a ramp five times slower reads
* within 20 uV
vramp ramp 0 pwl(0 -60m 100u -60m 140u -20m 12.14m 40m)
binp inp 0 v=v(vthr)+v(ramp)
xcmp vdd 0 inp vthr vthf wake ibc comparator
cwake wake 0 50f

* The operating point can leave the latch halfway (WAKE near 0.7 V in one
* sample at ss); its fall then kicks VREF by almost 1 mV for a millisecond.
* WAKE is held low through the operating point to avoid it.
.ic v(wake)=0

.option method=gear
.save v(vdd) v(vref) v(vthr) v(det_out) v(bq_out) v(ramp) v(wake)

.control
tran 10u 12.14m
let half = v(vdd)[0]/2
* the idle level is read before the ramp's first step, which moves VREF by
* about 0.1 mV through the comparator's input for a few hundred microseconds
meas tran vref_v find v(vref) at=90u
meas tran det_v find v(det_out) at=90u
meas tran bq_v find v(bq_out) at=90u
meas tran bq_first find v(bq_out) at=10u
meas tran wake_start find v(wake) at=140u
meas tran trip find v(ramp) when v(wake)=half rise=1 from=140u
let idle_mv = (bq_v - vref_v)*1000
let idle_settling_mv = (bq_v - bq_first)*1000
let trip_mv = trip*1000
let det_offset_mv = (det_v - vref_v)*1000
let wake_start_v = wake_start
let vdd_v = v(vdd)[0]
echo "idle_mv = $&idle_mv"
echo "idle_settling_mv = $&idle_settling_mv"
echo "trip_mv = $&trip_mv"
echo "vref_v = $&vref_v"
echo "det_offset_mv = $&det_offset_mv"
echo "wake_start_v = $&wake_start_v"
echo "vdd_v = $&vdd_v"
.endc
.end
