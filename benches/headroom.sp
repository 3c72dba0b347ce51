* gm cell tails and saturation margins over the input and output ranges, VREF at 0.70 V
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../spice/biquad.spice

.param trim_bq=1
.param ibias={3.5n*(trim_bq+1)}
.param vref=0.70

* VREF is held at 0.70 V, the highest the ladder gives at any corner; with
* vref_ladder=1 (the crossings run) it is the bias block's own ladder output
* at the corner, which is lower at low supply and low passives
.param vref_ladder=0
vdd vdd 0 {vdd}
iref vdd iref 100n
xbias vdd 0 iref 0 0 0 0 ladder vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias
vibd ibd 0 1
vibdc ibdc 0 1
vibc ibc 0 1
vibq1 ibq1 0 1
vibq2 ibq2 0 1
vibq3 ibq3 0 1
eref ref 0 vol={vref_ladder}*v(ladder) + {(1 - vref_ladder)*vref}

vin in 0 {vref}
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}

* V2 held at VREF, so the input sweep moves OUT from about VREF - 0.1 V to the clamp
ev2 v2 0 ref 0 1
xbq vdd 0 in ref out v2 v2 ib1 ib2 ib3 biquad_open

.control
dc vin 0.1 0.8 0.005
let vref = v(ref)[0]
let from = vref - 0.3
let to = vref + 0.05
let inrange = (v(in) ge from - 1m) and (v(in) le to + 1m)

* VDD minus each tail node
let tail_in = v(vdd) - v(xbq.xin.tail)
let tail_q = v(vdd) - v(xbq.xq.tail)
let tail_a = v(vdd) - v(xbq.xa.tail)

* drain-source voltage of every device that must stay saturated
let sd_in_m1 = v(xbq.xin.tail) - v(xbq.xin.ma)
let sd_in_m2 = v(xbq.xin.tail)
let sd_in_ms = v(vdd) - v(out)
let ds_in_m4 = v(out)
let sd_q_m1 = v(xbq.xq.sp) - v(xbq.xq.ma)
let ds_q_m4 = v(out)
let sd_a_m2 = v(xbq.xa.tail) - v(v2)
let sd_a_m1 = v(xbq.xa.tail) - v(xbq.xa.ma)
let ds_a_m4 = v(v2)

* smallest value over the range, by pushing points outside it out of the way
let tail_in_mv = vecmin(tail_in*inrange + 10*(1-inrange))*1000
let tail_q_mv = vecmin(tail_q*inrange + 10*(1-inrange))*1000
let tail_a_mv = vecmin(tail_a*inrange + 10*(1-inrange))*1000
let lowest = sd_in_m1
let lowest = lowest - (lowest - sd_in_m2)*(sd_in_m2 lt lowest)
let lowest = lowest - (lowest - sd_in_ms)*(sd_in_ms lt lowest)
let lowest = lowest - (lowest - ds_in_m4)*(ds_in_m4 lt lowest)
let lowest = lowest - (lowest - sd_q_m1)*(sd_q_m1 lt lowest)
let lowest = lowest - (lowest - ds_q_m4)*(ds_q_m4 lt lowest)
let lowest = lowest - (lowest - sd_a_m2)*(sd_a_m2 lt lowest)
let lowest = lowest - (lowest - sd_a_m1)*(sd_a_m1 lt lowest)
let lowest = lowest - (lowest - ds_a_m4)*(ds_a_m4 lt lowest)
let sat_mv = vecmin(lowest*inrange + 10*(1-inrange))*1000
let tail_mv = tail_in_mv
let tail_mv = tail_mv - (tail_mv - tail_q_mv)*(tail_q_mv lt tail_mv)
let tail_mv = tail_mv - (tail_mv - tail_a_mv)*(tail_a_mv lt tail_mv)
let out_low_mv = vecmin((v(out) - vref)*inrange + 10*(1-inrange))*1000
let out_high_mv = vecmax((v(out) - vref)*inrange - 10*(1-inrange))*1000

let vref_mv = vref*1000
echo "vref_mv = $&vref_mv"
echo "tail_mv = $&tail_mv"
echo "tail_in_mv = $&tail_in_mv"
echo "tail_q_mv = $&tail_q_mv"
echo "tail_a_mv = $&tail_a_mv"
echo "sat_mv = $&sat_mv"
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
.endc
.end
