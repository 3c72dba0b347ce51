* sensitivity from .noise and two weak transients
.include front_end.inc

.param pdbm=-52
.param vsource={2*sqrt(100*1e-3*pwr(10, pdbm/10))}

vdd vdd 0 {vdd}

venvelope envelope 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
bcarrier carrier 0 v={vsource}*v(envelope)*sin(2*pi*2.45e9*time)
vnoise source carrier dc 0 ac 1
rsource source rfin 50
cpad rfin 0 200f


* the mark current at -52 dBm is near 0.5 % of ID, so the solver is tightened:
* at reltol 1e-4 halving the step moved the signal by 0.19 dB at tt; at 1e-5
* the Newton error no longer adds up over the carrier periods, and trtol 50
* lets the step cap, not the truncation control, set the step, so that
* halving it is a real check (see the decode benches); Sparse, since
* ngspice's .noise does not run with KLU
.option reltol=1e-5 trtol=50

.control
let tstep = 40e-12
let half_step = 20e-12

* vectors do not outlive their plot, so each result is kept as a string;
* each transient saves BQ_OUT alone and its plot is destroyed once measured,
* since a whole-chain plot at 20 ps takes several GB
noise v(xdut.bq_out) vnoise dec 20 1k 90k
let noise_total = onoise_total
set noise_text = "$&noise_total"
destroy all

* signal: highest BQ_OUT in the mark minus lowest in the space
save v(xdut.bq_out)
tran $&tstep 22u 0 $&tstep
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set weak_text = "$&signal"
destroy all

alterparam pdbm=-46
reset
save v(xdut.bq_out)
tran $&tstep 22u 0 $&tstep
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set strong_text = "$&signal"
destroy all

alterparam pdbm=-52
reset
save v(xdut.bq_out)
tran $&half_step 22u 0 $&half_step
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set half_text = "$&signal"
destroy all

let noise = $noise_text
let signal_weak = $weak_text
let signal_strong = $strong_text
let signal_half = $half_text
let snr_weak_db = 20*log10(signal_weak/noise)
let slope = 20*log10(signal_strong/signal_weak)/6
let sens_dbm = -52 + (12 - snr_weak_db)/2
let step_change_db = 20*log10(signal_half/signal_weak)
let signal_weak_mv = signal_weak*1000
let noise_uv = noise*1e6
echo "sens_dbm = $&sens_dbm"
echo "slope = $&slope"
echo "step_change_db = $&step_change_db"
echo "snr_weak_db = $&snr_weak_db"
echo "noise_uv = $&noise_uv"
echo "signal_weak_mv = $&signal_weak_mv"
.endc
.end
