* start-up from a 10 us supply ramp
.include front_end.inc

vdd vdd 0 pwl(0 0 10u {vdd})

rsource rfin 0 50
cpad rfin 0 200f

.save v(vdd) v(wake) v(xdut.det_out) v(xdut.vref) v(xdut.vg)
.tran 2u 25m uic

.control
run
* the loop holds DET_OUT within 20 mV of VREF, and WAKE is low
* runs past 20 ms so that a start-up that never settles reads above the limit
let half = v(vdd)[length(time)-1]/2
let error = abs(v(xdut.det_out) - v(xdut.vref))
let unsettled = (error gt 0.02) or (v(wake) gt half)
let settle_ms = vecmax(time*unsettled)*1000
let vg_end = v(xdut.vg)[length(time)-1]
let error_end_mv = error[length(time)-1]*1000
echo "settle_ms = $&settle_ms"
echo "vg_end = $&vg_end"
echo "error_end_mv = $&error_end_mv"
.endc
.end
