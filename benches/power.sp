* supply power with no carrier
.include front_end.inc

vdd vdd 0 {vdd}

rsource rfin 0 50
cpad rfin 0 200f

.save i(vdd) v(vdd) v(wake)
.tran 1u 1m

.control
run
meas tran supply_current avg i(vdd) from=0.8m to=1m
meas tran wake_max max v(wake) from=0.8m to=1m
meas tran supply_volts find v(vdd) at=1m
let power_uw = -supply_current*supply_volts*1e6
let supply_na = -supply_current*1e9
echo "power_uw = $&power_uw"
echo "supply_na = $&supply_na"
echo "wake_max = $&wake_max"
.endc
.end
