* idle offset of BQ_OUT and input-referred error of the comparator, for mismatch samples
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

.param vref=0.6
.param ibias=7n

vdd vdd 0 {vdd}
vref vref 0 {vref}

* biquad at idle
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
xbq vdd 0 vref vref bq_out ib1 ib2 ib3 biquad

* comparator on the ladder's taps, INP swept slowly up through INR and down through INF
iladder 0 inr 100n
xrthr inr inf 0 sky130_fd_pr__res_high_po_0p35 L=117 mult=1
xrthf inf vref 0 sky130_fd_pr__res_high_po_0p35 L=428 mult=1
vin src 0 pwl(0 {vref} 10u {vref} 110u {vref+0.1} 210u {vref})
rin src inp 100k
ic ib 0 10n
cload out 0 50f
x1 vdd 0 inp inr inf out ib comparator

.option method=gear
.save v(vdd) v(inp) v(inr) v(inf) v(vref) v(out) v(bq_out)

.control
op
let bq_offset_mv = (v(bq_out) - v(vref))*1000
set bq_offset_mv = "$&bq_offset_mv"
tran 0.2u 210u
let half = v(vdd)[0]/2
meas tran v_rise find v(inp) when v(out)=half rise=1
meas tran v_fall find v(inp) when v(out)=half fall=1 from=110u
meas tran v_inr find v(inr) at=5u
meas tran v_inf find v(inf) at=5u
meas tran v_ref find v(vref) at=5u
let cmp_rise_mv = (v_rise - v_inr)*1000
let cmp_fall_mv = (v_fall - v_inf)*1000
let idle_gap_mv = (v_fall - v_ref)*1000 - $bq_offset_mv
echo "bq_offset_mv = $bq_offset_mv"
echo "cmp_rise_mv = $&cmp_rise_mv"
echo "cmp_fall_mv = $&cmp_fall_mv"
echo "idle_gap_mv = $&idle_gap_mv"
.endc
.end
