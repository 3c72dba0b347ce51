.include ../spice/biquad.spice
.include ../spice/biowur.spice
.param vsource={2*sqrt(100*1e-3*pwr(10, pdbm/10))}

vdd vdd 0 {vdd}
iref vdd iref 100n
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* 2 us lead-in, 10 us mark, 10 us space, 10 ns keying edges
venvelope envelope 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
bcarrier source 0 v={vsource}*v(envelope)*sin(2*pi*2.45e9*time)
rsource source rfin 50
cpad rfin 0 200f

xdut vdd 0 rfin iref trim0 trim1 trim2 trim3 wake biowur
cwake wake 0 50f

.save v(vdd) v(wake) v(xdut.bq_out) v(xdut.vref) v(xdut.det_out)
* 40 ps is about 10 points a carrier period, within 0.3 % of the 20 ps result on the detector alone
.tran 40p 22u 0 40p

.control
run
let half = v(vdd)[length(time)-1]/2
let high = v(wake) gt half
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let crossings = mean(abs(steps))*(points-1)

* sampling windows: from 9 us after each bit starts to its end
meas tran lead_max max v(wake) from=0 to=2u
meas tran mark_min min v(wake) from=11u to=12u
meas tran space_max max v(wake) from=21u to=22u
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
