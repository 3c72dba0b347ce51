* one mark of 10 us through the biquad and comparator: WAKE delays, BQ_OUT clamp and V2
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

.param trim_bq=1
.param step=0.062
.param vref0=0.6 vthr0=0.64 vthf0=0.63

* bias block for the currents and the ladder's operating point
vdd vdd 0 {vdd}
iref vdd iref 100n
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd*(trim_bq-2*floor(trim_bq/2))}
vtrim3 trim3 0 {vdd*floor(trim_bq/2)}
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias
vibd ibd 0 1
vibdc ibdc 0 1

* references from separate sources at the ladder's values
vbqref bqref 0 {vref0}
vinr inr 0 {vthr0}
vinf inf 0 {vthf0}

* 2 us lead-in, a 10 us mark with 10 ns edges, a space
vpattern pattern 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
bsource source 0 v={vref0}-{step}*v(pattern)
xrd source det_out 0 sky130_fd_pr__res_high_po_0p35 L=3500 mult=1
xcl det_out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
ccl det_out 0 60f

xbq vdd 0 det_out bqref bq_out ibq1 ibq2 ibq3 biquad
xcmp vdd 0 bq_out inr inf wake ibc comparator
cwake wake 0 50f

.save v(vdd) v(wake) v(bq_out) v(vref) v(vthr) v(vthf) v(xbq.v2)
.option noinit

.control
op
let ladder_vref = v(vref)
let ladder_vthr = v(vthr)
let ladder_vthf = v(vthf)
let vthr_mv = (ladder_vthr - ladder_vref)*1000
set vref_v = "$&ladder_vref"
set vthr_v = "$&ladder_vthr"
set vthf_v = "$&ladder_vthf"
set vthr_mv = "$&vthr_mv"
alterparam vref0 = $vref_v
alterparam vthr0 = $vthr_v
alterparam vthf0 = $vthf_v

* the weakest and strongest -36 dBm steps, then the -10 dBm mark at the DET_OUT clamp
foreach stepv 0.062 0.116 0.3
  alterparam step = $stepv
  reset
  tran 20n 24u 0 50n
  if time[length(time)-1] < 23.9u
    echo "error: transient stopped early"
    quit 1
  end
  let half = v(vdd)[length(time)-1]/2
  let high = v(wake) gt half
  let lead_high = vecmax(high*(time lt 2u))
  let after_rise = high and (time ge 2u) and (time lt 12u)
  let after_fall = (not high) and (time ge 12u)
  let rise_us = (vecmin(time + 1 - after_rise) - 2u)*1e6
  let fall_us = (vecmin(time + 1 - after_fall) - 12u)*1e6
  * a WAKE that never rose has no fall, which must not read as a fast one
  if rise_us > 1e5
    let fall_us = 1e6
  end
  let peak_mv = (vecmax(v(bq_out)) - $vref_v)*1000
  let clamp_ratio = peak_mv/$vthr_mv
  let v2_mv = (vecmin(v(xbq.v2)*(time ge 2u)*(time lt 12u) + 9*((time lt 2u) or (time ge 12u))) - v(xbq.v2)[0])*1000
  let tagv = $stepv*1000
  set tag = "$&tagv"
  echo "rise_us_$tag = $&rise_us"
  echo "fall_us_$tag = $&fall_us"
  echo "peak_mv_$tag = $&peak_mv"
  echo "peak_ratio_$tag = $&clamp_ratio"
  echo "v2_mv_$tag = $&v2_mv"
  echo "lead_high_$tag = $&lead_high"
  destroy all
end
echo "vref_v = $vref_v"
echo "vthr_mv = $vthr_mv"
.endc
.end
