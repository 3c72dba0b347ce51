* sensitivity from .noise and one weak transient
.param pdbm=-52
.include sens_setup.inc

.control
* vectors do not outlive their plot, so each result is kept as a string
noise v(xdut.bq_out) vnoise dec 20 1k 90k
let noise_total = onoise_total
set noise_text = "$&noise_total"
destroy all

* the slicer sees BQ_OUT's whole band, not only the specification's
noise v(xdut.bq_out) vnoise dec 20 1 10meg
let noise_total = onoise_total
set noise_wide_text = "$&noise_total"
destroy all

* KLU once the noise analysis is done (about 10 % faster, same figures)
option klu

* signal: highest BQ_OUT in the mark minus lowest in the space
save v(xdut.bq_out)
tran 1n 22u 0 1n
meas tran mark max v(xdut.bq_out) from=2u to=12u
meas tran space min v(xdut.bq_out) from=12u to=22u
let signal = mark - space
set signal_text = "$&signal"
destroy all

* the mark current follows the square law (recorded check), so the SNR
* moves 2 dB per dB of input power
let noise = $noise_text
let signal = $signal_text
let snr_db = 20*log10(signal/noise)
let sens_dbm = -52 + (12 - snr_db)/2
let signal_mv = signal*1000
let noise_uv = noise*1e6
let noise_wide_uv = $noise_wide_text*1e6
echo "sens_dbm = $&sens_dbm"
echo "snr_db = $&snr_db"
echo "noise_uv = $&noise_uv"
echo "noise_wide_uv = $&noise_wide_uv"
echo "signal_mv = $&signal_mv"
.endc
.end
