* comparator delay at 20 mV overdrive
.include ../build/xschem/comparator.spice

.param vref=0.7
.param ibias=10n
.param vrise=35m
.param vfall=15m
.param vod=20m

vsup vdd 0 {vdd}
vref inn 0 {vref}
vin src 0 pwl(0 {vref} 20u {vref} 20.001u {vref+vrise+vod} 40u {vref+vrise+vod} 40.001u {vref+vfall-vod})
rin src inp 100k
ibias ib 0 {ibias}
cload out 0 50f
bhalf half 0 v={vdd/2}
x1 vdd 0 inp inn out ib comparator

.tran 0.02u 60u
.option method=gear

.control
run
meas tran t_rise when v(out)=v(half) rise=1 from=20u
meas tran t_fall when v(out)=v(half) fall=1 from=40u
let delay_rise_us = (t_rise - 20u) * 1e6
let delay_fall_us = (t_fall - 40u) * 1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
.endc
.end
