* idle front end, VDD stepped 100 mV up and back down with 100 ns edges
.include front_end.inc

.param vstep=0.1
* the detector loop settles for 1 ms at the high supply before the step back
vdd vdd 0 pwl(0 {vdd} 20u {vdd} 20.1u {vdd+vstep} 1.02m {vdd+vstep} 1.0201m {vdd})

rsource rfin 0 50
cpad rfin 0 200f

.save v(vdd) v(wake) v(xdut.bq_out)
.tran 100n 1.2m 0 500n

.control
run
meas tran bq_idle avg v(xdut.bq_out) from=10u to=20u
meas tran bq_high max v(xdut.bq_out) from=20u to=1.2m
meas tran bq_low min v(xdut.bq_out) from=20u to=1.2m
meas tran idle_high max v(xdut.bq_out) from=2u to=20u
meas tran idle_low min v(xdut.bq_out) from=2u to=20u
meas tran wake_max max v(wake) from=0 to=1.2m
let bq_excursion_mv = 1000*max(bq_high - bq_idle, bq_idle - bq_low)
let bq_up_mv = 1000*(bq_high - bq_idle)
let bq_down_mv = 1000*(bq_idle - bq_low)
let idle_drift_mv = 1000*(idle_high - idle_low)
let wake_rose = wake_max gt 0.5*v(vdd)[0]
echo "bq_excursion_mv = $&bq_excursion_mv"
echo "bq_up_mv = $&bq_up_mv"
echo "bq_down_mv = $&bq_down_mv"
echo "idle_drift_mv = $&idle_drift_mv"
echo "wake_max = $&wake_max"
echo "wake_rose = $&wake_rose"
.endc
.end
