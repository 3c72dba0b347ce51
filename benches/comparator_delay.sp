* comparator delay at 20 mV overdrive beyond each threshold
.include ../build/xschem/comparator.spice

.param vref=0.6
.param ibias=10n
.param vlo=-20m
.param vhi=120m

vsup vdd 0 {vdd}
vref vref 0 {vref}
vin src 0 pwl(0 {vref} 20u {vref} 1020u {vref+vhi} 2020u {vref+vlo})
rin src inp 100k

* the threshold taps as the bias block's ladder makes them (RTHR L 117, RTHF L 428)
iladder 0 inr 100n
xrthr inr inf 0 sky130_fd_pr__res_high_po_0p35 L=117 mult=1
xrthf inf vref 0 sky130_fd_pr__res_high_po_0p35 L=428 mult=1

ibias ib 0 {ibias}
cload out 0 50f
x1 vdd 0 inp inr inf out ib comparator

.option method=gear
.save v(vdd) v(inp) v(vref) v(out)

.control
let overdrive = 20m

* thresholds from a slow sweep
tran 0.5u 2020u
meas tran vdd_final find v(vdd) at=10u
let half = vdd_final / 2
set half = "$&half"
meas tran v_rise find v(inp) when v(out)=$half rise=1 from=20u
meas tran v_fall find v(inp) when v(out)=$half fall=1 from=20u
meas tran vr find v(vref) at=10u

* steps from idle to beyond the rising threshold, then below the falling one
let v_high = v_rise + overdrive
let v_low = v_fall - overdrive
alter @vin[pwl] = [ 0 $&vr 20u $&vr 20.001u $&v_high 40u $&v_high 40.001u $&v_low 60u $&v_low ]
tran 0.02u 60u
meas tran t_rise when v(out)=$half rise=1 from=20u
meas tran t_fall when v(out)=$half fall=1 from=40u
let delay_rise_us = (t_rise - 20u) * 1e6
let delay_fall_us = (t_fall - 40u) * 1e6
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
.endc
.end
