* supply power with no carrier
.include ../spice/biquad.spice
.include ../spice/biowur.spice

vdd vdd 0 {vdd}
iref vdd iref 100n
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

rsource rfin 0 50
cpad rfin 0 200f
xdut vdd 0 rfin iref trim0 trim1 trim2 trim3 wake biowur
cwake wake 0 50f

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
