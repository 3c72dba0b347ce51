* input match and coil loss of the whole front end, 1 to 4 GHz
.include front_end.inc

vdd vdd 0 {vdd}

* 1 V open circuit behind 50 ohm, so the matched amplitude is 0.5 V
vsource source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 200f

.ac lin 3001 1g 4g

.control
save v(source) v(rfin) v(xdut.src) v(xdut.xmatch.coil)
run
let available = 1/(8*50)
let gain = mag(v(xdut.src))/0.5
let gain_db = db(gain)
let s11 = 2*v(rfin)/v(source) - 1
let s11_db = db(s11)

* the pad and Cs are lossless, so the power into RFIN that the coil's loss
* resistor does not take goes into the detector
let r_coil = @r.xdut.xmatch.rlp[resistance]
let input_power = real(v(rfin)*conj(v(source) - v(rfin)))/(2*50)
let coil_power = mag(v(xdut.xmatch.coil))^2/(2*r_coil)
let coil_frac = coil_power/available
let det_frac = (input_power - coil_power)/available
let input_frac = input_power/available

meas ac gain_at find gain at=2.45g
meas ac gain_db_at find gain_db at=2.45g
meas ac s11_db_at find s11_db at=2.45g
meas ac coil_at find coil_frac at=2.45g
meas ac det_at find det_frac at=2.45g
meas ac input_at find input_frac at=2.45g
let at_peak = gain_db ge vecmax(gain_db)
let peak_hz = vecmax(real(frequency)*at_peak)
let peak_gain_db = vecmax(gain_db)

let coil_loss_db = 10*log10(coil_at)
let det_db = 10*log10(det_at)
let coil_loss_pct = coil_at*100
let det_pct = det_at*100
let input_pct = input_at*100
let peak_ghz = peak_hz/1e9
let coil_ohm = r_coil
echo "gain_2g45 = $&gain_at"
echo "gain_db_2g45 = $&gain_db_at"
echo "s11_db_2g45 = $&s11_db_at"
echo "input_pct = $&input_pct"
echo "coil_loss_pct = $&coil_loss_pct"
echo "coil_loss_db = $&coil_loss_db"
echo "det_pct = $&det_pct"
echo "det_db = $&det_db"
echo "peak_ghz = $&peak_ghz"
echo "peak_gain_db = $&peak_gain_db"
echo "coil_ohm = $&coil_ohm"

set wr_singlescale
set wr_vecnames
wrdata match_gain.txt gain_db
.endc
.end
