* biquad integrator loop phase margin, band and midband gain
.include ../build/xschem/bias.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include ../spice/biquad.spice

* biquad currents at the interface value, 7 nA at code 01
.param trim_bq=1
.param ibias={3.5n*(trim_bq+1)}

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
eref vrefb 0 vref 0 1

* open loop: voltage injected in series with the V2 input of gm_q
vinj v2b v2 dc 0 ac 1
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
xopen vdd 0 vrefb vref out v2 v2b ib1 ib2 ib3 biquad_open
xcmp vdd 0 out vthr vthf wake ibc1 comparator
ibc1 ibc1 0 10n
cwake wake 0 50f

* closed loop copy, driven at IN
vac in2 vrefc dc 0 ac 1
eref2 vrefc 0 vref 0 1
i21 ib21 0 {ibias}
i22 ib22 0 {ibias}
i23 ib23 0 {ibias}
xclosed vdd 0 in2 vref out2 ib21 ib22 ib23 biquad
xcmp2 vdd 0 out2 vthr vthf wake2 ibc2 comparator
ibc2 ibc2 0 10n
cwake2 wake2 0 50f

.control
op
let vref_v = v(vref)
set vref_v = "$&vref_v"
ac dec 100 10 10meg

* loop gain seen at the V2 input of gm_q
let loop = -v(v2)/v(v2b)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let fu_khz = f_unity/1000

* bandpass response from IN
let resp_db = db(v(out2)/v(in2,vrefc))
meas ac gain_db max resp_db
let edge_db = gain_db - 3
meas ac f_low when resp_db=edge_db rise=1
meas ac f_high when resp_db=edge_db fall=1
let fc_khz = sqrt(f_low*f_high)/1000
let flo_khz = f_low/1000
let fhi_khz = f_high/1000
let q = sqrt(f_low*f_high)/(f_high-f_low)

echo "pm_deg = $&pm_deg"
echo "unity_khz = $&fu_khz"
echo "fc_khz = $&fc_khz"
echo "gain_db = $&gain_db"
echo "flo_khz = $&flo_khz"
echo "fhi_khz = $&fhi_khz"
echo "q = $&q"
echo "vref_v = $vref_v"
.endc
.end
