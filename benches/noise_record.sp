* comparator and bias block on a seeded noise record at BQ_OUT
.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include bias_setup.inc
* written by make noise-record: the record on node record, record_step and
* record_end
.include ../build/noise_record/record.inc

* shift_mv places the record's mean above the ladder's VREF; hysteresis 0
* puts both comparator references on the rising tap
.param shift_mv=50 hysteresis=1
.param ramp_start={record_end + 20u}
.csparam ramp_start={ramp_start}

* after the record, a slow ramp from 15 mV below its mean to 15 mV above
* and back gives the static trips of the same run
vramp ramp 0 pwl(0 0 {ramp_start - 10u} 0 {ramp_start} -15m {ramp_start + 0.5m} 15m {ramp_start + 1m} -15m)

* the record rides on VREF as BQ_OUT does, and reaches the comparator
* through 100 kohm, as in the comparator benches
binp src 0 v=v(vref)+shift_mv*1m+v(record)+v(ramp)
rin src inp 100k

* the falling reference on the falling tap, or with no hysteresis on the
* rising one; ngspice's .if upsets the kit's parameters, so a resistor of
* 1 ohm or 1e15 ohm makes the choice
rfall_tap inf vthf {1 + (1 - hysteresis)*1e15}
rrise_tap inf vthr {1 + hysteresis*1e15}
xcmp vdd 0 inp vthr inf wake ibc comparator
cwake wake 0 50f
.option method=gear

.control
save v(vdd) v(vref) v(inp) v(wake)
* the file source sets no breakpoints, so the cap holds every sample
let ramp_end = ramp_start + 1m
tran $&record_step $&ramp_end 0 $&record_step
if time[length(time)-1] < ramp_end - 1u
  echo "error: transient stopped early"
  quit 1
end
let half = v(vdd)[0]/2
set half = "$&half"
meas tran vref_at find v(vref) at=10u
meas tran rise_at find v(inp) when v(wake)=$half rise=1 from=$&ramp_start
let ramp_top = ramp_start + 0.5m
meas tran fall_at find v(inp) when v(wake)=$half fall=1 from=$&ramp_top
let rise_trip_mv = (rise_at - vref_at)*1000
let fall_trip_mv = (fall_at - vref_at)*1000
let vref = vref_at
echo "vref = $&vref"
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
set wr_singlescale
wrdata wake.txt v(wake)
.endc
.end
