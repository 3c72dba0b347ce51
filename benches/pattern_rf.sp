* pattern 10011101 at 100 kb/s through the whole chain, -36 dBm unless the run sets pdbm
.param pdbm=-36
.param power={pdbm}
.param tstop=92u
.csparam tstop={tstop}
.include front_end.inc
.param vsource={2*sqrt(100*1e-3*pwr(10, power/10))}

vdd vdd 0 {vdd}

* 2 us lead-in, bits 1 0 0 1 1 1 0 1 from 2 us, 10 us trailing space, 10 ns keying edges
venvelope envelope 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0 32u 0 32.01u 1 62u 1 62.01u 0 72u 0 72.01u 1 82u 1 82.01u 0)
bcarrier source 0 v={vsource}*v(envelope)*sin(2*pi*2.45e9*time)
rsource source rfin 50
cpad rfin 0 200f

.save v(vdd) v(wake) v(xdut.bq_out) v(xdut.det_out) v(xdut.vref) v(xdut.vthr) v(xdut.vthf)
* Solver settings as in the decode benches: reltol 1e-5 keeps the Newton
* error from adding up over the carrier periods, and the 1 ns cap with
* trtol 200 lets the carrier-off time run fast at under 0.1 dB on DET_OUT's
* step. The 10 ns step sets only the grid that linearize resamples onto.
.option reltol=1e-5 trtol=200 klu
.tran 10n {tstop} 0 1n

.control
run
if time[length(time)-1] < tstop - 1n
  echo "error: transient stopped early"
  quit 1
end

let half = v(vdd)[length(time)-1]/2
let high = v(wake) gt half
let points = length(high)
let index = vector(points)
let steps = high[1,points-1] - high[0,points-2]
* the mean times the count is a whole number up to rounding, which
* an exact comparison must not see
let crossings = floor(mean(abs(steps))*(points-1) + 0.5)
let lead_max = vecmax(v(wake)[0,vecmax(index - points*(time gt 2u))])

* bit windows from mid-bit to the bit's end, the trailing space as bit 8
compose bits values 1 0 0 1 1 1 0 1 0
* nutmeg reads $k_mv as one name, so the units are variables of their own
set mv = "_mv"
set us = "_us"
let errors = 0
let changes = 0
let previous = 0
foreach k 0 1 2 3 4 5 6 7 8
  let bit = bits[$k]
  let start = 2u + $k*10u
  if start + 10u < tstop + 1n
    let first = vecmin(index + points*(time lt start + 5u))
    let last = vecmax(index - points*(time gt start + 10u))
    let wake_min = vecmin(v(wake)[first,last])
    let wake_max = vecmax(v(wake)[first,last])
    if bit > 0.5
      let held = wake_min gt half
      let margin = vecmin(v(xdut.bq_out)[first,last] - v(xdut.vthf)[first,last])
    else
      let held = wake_max lt half
      let margin = vecmin(v(xdut.vthr)[first,last] - v(xdut.bq_out)[first,last])
    end
    let errors = errors + 1 - held
    let margin_mv = margin*1000
    echo "wake_min_$k = $&wake_min"
    echo "wake_max_$k = $&wake_max"
    echo "bq_margin_$k$mv = $&margin_mv"

    * WAKE's mid-supply crossing after a change of bit, interpolated between
    * points; with no crossing to the end of the run it reads about 1e6 us
    if abs(bit - previous) > 0.5
      let changes = changes + 1
      let hit = vecmin(index + points*((time lt start) or (high ne bit)))
      let crossing = 1 + start
      if hit < points
        let crossing = time[hit]
        if high[hit-1] ne bit
          let w0 = v(wake)[hit-1]
          let w1 = v(wake)[hit]
          let crossing = time[hit-1] + (half - w0)*(time[hit] - time[hit-1])/(w1 - w0)
        end
      end
      let delay_us = (crossing - start)*1e6
      echo "edge_delay_$k$us = $&delay_us"
    end
  end
  let previous = bit
end
* changes is 6 over the whole pattern; a shorter tstop counts its complete bits only
let bit_errors = errors + ((crossings ne changes) or (lead_max gt half))

echo "crossings = $&crossings"
echo "lead_max = $&lead_max"
echo "bit_errors = $&bit_errors"

* record for the model's comparison, on a 10 ns grid
linearize v(wake) v(xdut.bq_out) v(xdut.det_out) v(xdut.vref) v(xdut.vthr) v(xdut.vthf) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pattern_rf.txt v(wake) v(xdut.bq_out) v(xdut.det_out) v(xdut.vref) v(xdut.vthr) v(xdut.vthf) v(vdd)
.endc
.end
