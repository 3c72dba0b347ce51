* solver and square-law check of the sensitivity bench
.param pdbm=-52
.include sens_setup.inc

.control
noise v(xdut.bq_out) vnoise dec 20 1k 90k
let noise_total = onoise_total
set noise_text = "$&noise_total"
destroy all

* KLU once the noise analysis is done, as in the sign-off deck
option klu

* the sign-off transient, and its mean step while the carrier is on
save v(xdut.bq_out)
tran 1n 22u 0 1n
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set signal_text = "$&signal"
let in_mark = (time ge 2u) and (time le 12u)
let mark_step = 10u/(mean(in_mark)*length(in_mark))
let half_step = mark_step/2
set half_text = "$&half_step"
set mark_step_text = "$&mark_step"
destroy all

* 6 dB up: the square law asks 12 dB more signal
alterparam pdbm=-46
reset
save v(xdut.bq_out)
tran 1n 22u 0 1n
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set strong_text = "$&signal"
destroy all

* the same weak transient with every step at most half the mean mark step
alterparam pdbm=-52
reset
save v(xdut.bq_out)
tran $half_text 22u 0 $half_text
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set halved_text = "$&signal"
destroy all

let noise = $noise_text
let signal = $signal_text
let signal_strong = $strong_text
let signal_halved = $halved_text
let snr_db = 20*log10(signal/noise)
let sens_dbm = -52 + (12 - snr_db)/2
let slope = 20*log10(signal_strong/signal)/6
let step_change_db = 20*log10(signal_halved/signal)
let mark_step_ps = $mark_step_text*1e12
let signal_mv = signal*1000
let noise_uv = noise*1e6
echo "sens_dbm = $&sens_dbm"
echo "slope = $&slope"
echo "step_change_db = $&step_change_db"
echo "mark_step_ps = $&mark_step_ps"
echo "snr_db = $&snr_db"
echo "noise_uv = $&noise_uv"
echo "signal_mv = $&signal_mv"
.endc
.end
