.include front_end.inc
.param vsource={2*sqrt(100*1e-3*pwr(10, pdbm/10))}

vdd vdd 0 {vdd}

* 2 us lead-in, 10 us mark, 10 us space, 10 ns keying edges
venvelope envelope 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
bcarrier source 0 v={vsource}*v(envelope)*sin(2*pi*2.45e9*time)
rsource source rfin 50
cpad rfin 0 200f


.save v(vdd) v(wake) v(xdut.bq_out) v(xdut.vref) v(xdut.det_out)
* The solver's default reltol of 1e-3 lets each Newton solve leave a small
* error that adds up over the carrier periods (VG crept up 0.3 mV/us during
* the mark), so each deck that includes this file sets reltol 1e-5, with
* its truncation tolerance (trtol), before it. While the carrier is on, the
* truncation control holds the step near 30 ps whatever the cap; the 1 ns
* cap only lets the carrier-off time run fast.
.tran 1n 22u 0 1n

.control
run
let half = v(vdd)[length(time)-1]/2
let high = v(wake) gt half
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
* the mean times the count is a whole number up to rounding, which
* an exact comparison with 2 must not see
let crossings = floor(mean(abs(steps))*(points-1) + 0.5)

* sampling windows: from mid-bit (5 us after each bit starts) to its end
meas tran lead_max max v(wake) from=0 to=2u
meas tran mark_min min v(wake) from=7u to=12u
meas tran space_max max v(wake) from=17u to=22u
let decoded = (lead_max lt half) and (mark_min gt half) and (space_max lt half) and (crossings eq 2)

let rise_time = vecmin(time + 1 - (high and (time ge 2u)))
let fall_time = vecmin(time + 1 - ((not high) and (time ge 12u)))
let wake_rise_us = (rise_time - 2u)*1e6
let wake_fall_us = (fall_time - 12u)*1e6

meas tran bq_mark max v(xdut.bq_out) from=2u to=12u
meas tran bq_space min v(xdut.bq_out) from=12u to=22u
let bq_swing_mv = (bq_mark - bq_space)*1000

meas tran vref_start find v(xdut.vref) at=1.9u
meas tran vref_high max v(xdut.vref) from=2u to=22u
meas tran vref_low min v(xdut.vref) from=2u to=22u
let vref_up = abs(vref_high - vref_start)
let vref_down = abs(vref_low - vref_start)
let vref_excursion_mv = 500*(vref_up + vref_down + abs(vref_up - vref_down))

echo "decoded = $&decoded"
echo "crossings = $&crossings"
echo "wake_rise_us = $&wake_rise_us"
echo "wake_fall_us = $&wake_fall_us"
echo "bq_swing_mv = $&bq_swing_mv"
echo "vref_excursion_mv = $&vref_excursion_mv"
.endc
