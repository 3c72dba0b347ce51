* comparator thresholds, hysteresis and supply current
.include ../build/xschem/comparator.spice

.param vref=0.7
.param ibias=10n
.param vlo=-20m
.param vhi=60m

vsup vdd 0 {vdd}
vref inn 0 {vref}
vin src 0 pwl(0 {vref} 20u {vref} 40u {vref+vlo} 440u {vref+vhi} 840u {vref+vlo})
rin src inp 100k
ibias ib 0 {ibias}
cload out 0 50f
bhalf half 0 v={vdd/2}
x1 vdd 0 inp inn out ib comparator

.tran 0.2u 840u
.option method=gear

.control
run
* idle current with INP = INN
meas tran idd_avg avg i(vsup) from=10u to=20u
meas tran v_rise find v(src) when v(out)=v(half) rise=1
meas tran v_fall find v(src) when v(out)=v(half) fall=1
meas tran v_ref find v(inn) at=20u
let rise_mv = (v_rise - v_ref) * 1000
let fall_mv = (v_fall - v_ref) * 1000
let hyst_mv = rise_mv - fall_mv
let idd_na = -idd_avg * 1e9
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "hyst_mv = $&hyst_mv"
echo "idd_na = $&idd_na"
.endc
.end
