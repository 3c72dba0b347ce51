* biquad third harmonic at the centre frequency, 200 mV peak to peak at BQ_OUT
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

* biquad currents at the interface value, 7 nA at code 01
.param trim_bq=1
.param ibias={3.5n*(trim_bq+1)}
.param fin=10k
.param ampl=50m

* VREF and the comparator references from the bias block's ladder
vdd vdd 0 {vdd}
iref vdd iref 100n
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias
vibd ibd 0 1
vibdc ibdc 0 1
vibc ibc 0 1
vibq1 ibq1 0 1
vibq2 ibq2 0 1
vibq3 ibq3 0 1

* tone at IN around VREF
vtone in vrefc dc 0 ac 1 sin(0 {ampl} {fin})
eref vrefc 0 vref 0 1
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
xbq vdd 0 in vref out ib1 ib2 ib3 biquad
xcmp vdd 0 out vthr vthf wake ibc1 comparator
ibc1 ibc1 0 10n
cwake wake 0 50f

.control
* centre frequency and gain from a small-signal run
ac dec 100 100 1meg
let resp_db = db(v(out)/v(in,vrefc))
meas ac gain_db max resp_db
let edge_db = gain_db - 3
meas ac f_low when resp_db=edge_db rise=1
meas ac f_high when resp_db=edge_db fall=1
let f_centre = sqrt(f_low*f_high)
let fc_khz = f_centre/1000
let gain_fc = mag(v(out)/v(in,vrefc))
meas ac gain_at_fc find gain_fc at=f_centre
let ampl_in = 0.1/gain_at_fc
set f_centre = "$&f_centre"
set ampl_in = "$&ampl_in"
set fc_khz = "$&fc_khz"
set gain_db = "$&gain_db"
alterparam fin = $f_centre

* the first pass sets the input from the small-signal gain; the second
* scales it so that BQ_OUT swings the full 200 mV despite compression
repeat 2
alterparam ampl = $ampl_in
reset
* 16 periods to settle past the low pole, the last 4 analysed
let period = 1/$f_centre
let t_stop = 20*period
let t_step = period/400
tran $&t_step $&t_stop 0 $&t_step
linearize v(out)
let period = 1/$f_centre
let t_step = period/400
let nt = length(time)
let i_from = floor(16*period/t_step)
let tw = time[i_from,nt-1]
let vw = v(out)[i_from,nt-1]
let wt = 2*pi*$f_centre*tw
let a1 = mean(vw*sin(wt))
let b1 = mean(vw*cos(wt))
let a3 = mean(vw*sin(3*wt))
let b3 = mean(vw*cos(3*wt))
let h1 = 2*sqrt(a1*a1+b1*b1)
let h3 = 2*sqrt(a3*a3+b3*b3)
let hd3_dbc = 20*log10(h3/h1)
let out_pp_mv = (vecmax(vw)-vecmin(vw))*1000
let in_pp_mv = 2000*$ampl_in
let ampl_next = $ampl_in*200/out_pp_mv
set ampl_in = "$&ampl_next"
end

echo "hd3_dbc = $&hd3_dbc"
echo "out_pp_mv = $&out_pp_mv"
echo "in_pp_mv = $&in_pp_mv"
echo "fc_khz = $fc_khz"
echo "gain_db = $gain_db"
.endc
.end
