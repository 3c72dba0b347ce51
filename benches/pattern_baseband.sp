* pattern 10011101 at 100 kb/s through the biquad and comparator, step and offset sweep
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

.param trim_bq=1
* offset sigma of the falling trip above BQ_OUT's idle level, 4.73 mV over the
* offset bench's 100 samples at tt, rounded up
.param sigma_mv=4.8
.csparam sigma_mv={sigma_mv}
.param step=0.060 shift=0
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
vinr inr 0 {vthr0+shift}
vinf inf 0 {vthf0+shift}

* marks pull the source below VREF by the step, 20 us lead-in, 10 us bits, 10 ns edges
vpattern pattern 0 pwl(0 0 20u 0 20.01u 1 30u 1 30.01u 0 50u 0 50.01u 1 80u 1 80.01u 0 90u 0 90.01u 1 100u 1 100.01u 0)
bsource source 0 v={vref0}-{step}*v(pattern)
xrd source det_out 0 sky130_fd_pr__res_high_po_0p35 L=3500 mult=1
xcl det_out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
ccl det_out 0 60f

xbq vdd 0 det_out bqref bq_out ibq1 ibq2 ibq3 biquad
xcmp vdd 0 bq_out inr inf wake ibc comparator
cwake wake 0 50f

.save v(vdd) v(wake) v(bq_out) v(vref) v(vthr) v(vthf)
.option noinit

.control
* the ladder as the bias block sets it
op
let ladder_vref = v(vref)
let ladder_vthr = v(vthr)
let ladder_vthf = v(vthf)
let vthr_mv = (ladder_vthr - ladder_vref)*1000
let vthf_mv = (ladder_vthf - ladder_vref)*1000
set vref_v = "$&ladder_vref"
set vthr_v = "$&ladder_vthr"
set vthf_v = "$&ladder_vthf"
set vthr_mv = "$&vthr_mv"
set vthf_mv = "$&vthf_mv"
alterparam vref0 = $vref_v
alterparam vthr0 = $vthr_v
alterparam vthf0 = $vthf_v
let sigma = sigma_mv*1e-3
set sigma = "$&sigma"

* Vectors die with their plot, so the sums are kept as strings.
set bit_errors = 0
set margin_mv = 1000
set rise_us = 0
set fall_us = 0
foreach stepv 0.060 0.079 0.098 0.117 0.136
  foreach sigmas -3 0 3
    let shiftv = $sigmas*$sigma
    set shiftv = "$&shiftv"
    alterparam step = $stepv
    alterparam shift = $shiftv
    reset
    tran 20n 105u 0 50n
    if time[length(time)-1] < 104.9u
      echo "error: transient stopped early"
      quit 1
    end
    linearize v(wake) v(bq_out) v(vdd)
    compose bits values 1 0 0 1 1 1 0 1
    let ref_r = $vthr_v + $shiftv
    let ref_f = $vthf_v + $shiftv
    let dt = time[1] - time[0]
    let half = v(vdd)[length(time)-1]/2
    let high = v(wake) gt half
    let points = length(high)
    let changes = abs(high[1,points-1] - high[0,points-2])

    * low through the lead-in
    let stop = floor(20u/dt + 0.5) - 1
    let errors = vecmax(high[0,stop]) gt 0.5

    let b = 0
    let previous = 0
    let margin = 1
    let late_rise = 0
    let late_fall = 0
    while b < 8
      let start = floor((20u + b*10u)/dt + 0.5)
      let middle = floor((25u + b*10u)/dt + 0.5)
      let stop = floor((30u + b*10u)/dt + 0.5) - 1
      let bit = bits[b]
      let window = high[middle,stop]
      let out = v(bq_out)[middle,stop]
      let count = floor(mean(changes[start,stop-1])*(stop-start) + 0.5)
      if bit > 0.5
        let held = vecmin(window) gt 0.5
        let gap = vecmin(out) - ref_f
      else
        let held = vecmax(window) lt 0.5
        let gap = ref_r - vecmax(out)
      end
      let margin = margin - (margin - gap)*(gap lt margin)
      let errors = errors + 1 - (held and (count eq abs(bit - previous)))

      * WAKE delay after each change of bit
      if abs(bit - previous) > 0.5
        let edge = high[start,stop] eq bit
        let delay = vecmin(time[start,stop] + 1 - edge) - time[start]
        if bit > 0.5
          let late_rise = late_rise + (delay - late_rise)*(delay gt late_rise)
        else
          let late_fall = late_fall + (delay - late_fall)*(delay gt late_fall)
        end
      end
      let previous = bit
      let b = b + 1
    end

    let total = $bit_errors + errors
    let low = margin*1000
    let low = $margin_mv - ($margin_mv - low)*(low lt $margin_mv)
    let rise = late_rise*1e6
    let rise = $rise_us + (rise - $rise_us)*(rise gt $rise_us)
    let fall = late_fall*1e6
    let fall = $fall_us + (fall - $fall_us)*(fall gt $fall_us)
    set bit_errors = "$&total"
    set margin_mv = "$&low"
    set rise_us = "$&rise"
    set fall_us = "$&fall"
    echo "step $stepv shift $shiftv: errors $&errors, margin $&margin, rise $&late_rise, fall $&late_fall"
    destroy all
  end
end

echo "bit_errors = $bit_errors"
echo "margin_mv = $margin_mv"
echo "rise_us = $rise_us"
echo "fall_us = $fall_us"
echo "vref_v = $vref_v"
echo "vthr_mv = $vthr_mv"
echo "vthf_mv = $vthf_mv"
.endc
.end
