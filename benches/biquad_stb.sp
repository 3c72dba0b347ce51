* biquad integrator loop phase margin, centre frequency and midband gain
.include ../build/xschem/gm.spice
.include ../spice/biquad.spice

.param vref=0.7
.param trim=1
.param ibias={7n*trim}
.param ibias_a={1.75n*trim}

vsup vdd 0 {vdd}
vref ref 0 {vref}

* open loop: voltage injected in series with the gate of gm_b
vdet src 0 {vref}
rdet src in 3.5meg
cdet in 0 0.3p
vinj v2b v2 dc 0 ac 1
i1 ib1 0 {ibias}
i2 ib2 0 {ibias}
i3 ib3 0 {ibias}
i4 ib4 0 {ibias}
i5 ib5 0 {ibias_a}
i6 ib6 0 {ibias_a}
i7 ib7 0 {ibias_a}
i8 ib8 0 {ibias_a}
cload out 0 50f
xopen vdd 0 in ref out v2 v2b ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 biquad_open

* closed loop copy for the response
vdet2 src2 0 {vref} ac 1
rdet2 src2 in2 3.5meg
cdet2 in2 0 0.3p
i21 ib21 0 {ibias}
i22 ib22 0 {ibias}
i23 ib23 0 {ibias}
i24 ib24 0 {ibias}
i25 ib25 0 {ibias_a}
i26 ib26 0 {ibias_a}
i27 ib27 0 {ibias_a}
i28 ib28 0 {ibias_a}
cload2 out2 0 50f
xclosed vdd 0 in2 ref out2 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 biquad

.control
ac dec 100 10 10meg

* loop gain seen at the gm_b gate
let loop = -v(v2)/v(v2b)
let loop_db = db(loop)
let loop_ph = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let fu_khz = f_unity/1000

* bandpass response
let resp_db = db(v(out2)/v(src2))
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
.endc
.end
