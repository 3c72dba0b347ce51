* comparator thresholds, hysteresis, supply current and power-up state
.include ../build/xschem/comparator.spice

.param vref=0.6
.param ibias=10n
.param vlo=-20m
.param vhi=120m
.param tramp=10u

* supply and reference ramp up together, then INP sweeps slowly up and down
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vref vref 0 pwl(0 0 {tramp} {vref})
vin src 0 pwl(0 0 {tramp} {vref} 60u {vref} 1060u {vref+vhi} 2060u {vref+vlo})
rin src inp 100k

* the threshold taps as the bias block's ladder makes them: 100 nA, ramping with
* the supply, through RTHR (L 117) and RTHF (L 428) of the same poly down to VREF
bladder 0 inr i=100n*min(v(vdd)/{vdd}, 1)
xrthr inr inf 0 sky130_fd_pr__res_high_po_0p35 L=117 mult=1
xrthf inf vref 0 sky130_fd_pr__res_high_po_0p35 L=428 mult=1

* the sink loses its current near VSS, as the cascoded sink in the bias block does
bbias ib 0 i = {ibias} * (1 - exp(-max(v(ib), 0) / 25m))
cload out 0 50f
x1 vdd 0 inp inr inf out ib comparator

.tran 0.5u 2060u
.option method=gear
.save v(vdd) v(inp) v(vref) v(inr) v(inf) v(out) v(src) i(vsup)

.control
run
meas tran vdd_final find v(vdd) at=60u
let half = vdd_final / 2

* state after power-up with INP at VREF
meas tran out_idle find v(out) at=60u
meas tran idd_idle avg i(vsup) from=40u to=60u

* thresholds from the slow sweep; the output can chatter as it rises on so
* slow a ramp, so the falling trip is read once the ramp has turned at 1060 us
meas tran v_rise find v(inp) when v(out)=half rise=1 from=60u
meas tran v_fall find v(inp) when v(out)=half fall=1 from=1060u
meas tran v_ref find v(vref) at=60u
meas tran v_inr find v(inr) at=60u
meas tran v_inf find v(inf) at=60u

* output high level and supply current over the sweep
meas tran out_high find v(out) at=1060u
meas tran idd_high avg i(vsup) from=1040u to=1060u
meas tran idd_min min i(vsup) from=60u to=2060u

let rise_mv = (v_rise - v_ref) * 1000
let fall_mv = (v_fall - v_ref) * 1000
let hyst_mv = rise_mv - fall_mv
let inr_mv = (v_inr - v_ref) * 1000
let inf_mv = (v_inf - v_ref) * 1000
let idd_na = -idd_idle * 1e9
let idd_high_na = -idd_high * 1e9
let idd_peak_na = -idd_min * 1e9
let powerup_margin_mv = (half - out_idle) * 1000
let out_swing_pct = (out_high - out_idle) / vdd_final * 100
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "hyst_mv = $&hyst_mv"
echo "inr_mv = $&inr_mv"
echo "inf_mv = $&inf_mv"
echo "idd_na = $&idd_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_peak_na = $&idd_peak_na"
echo "powerup_margin_mv = $&powerup_margin_mv"
echo "out_swing_pct = $&out_swing_pct"
.endc
.end
