* idle supply current of each block, every block on its own ammeter from VDD
.include ../spice/biquad.spice

vdd vdd 0 {vdd}
vi_ref vdd vdd_ref 0
vi_bias vdd vdd_bias 0
vi_det vdd vdd_det 0
vi_ota vdd vdd_ota 0
vi_bq vdd vdd_bq 0
vi_cmp vdd vdd_cmp 0

* the front end as front_end.inc and spice/biowur.spice connect it, with the
* block supplies split
iref vdd_ref iref 100n
.param trim_ota=1 trim_bq=1
etrim0 trim0 0 vdd 0 {trim_ota-2*floor(trim_ota/2)}
etrim1 trim1 0 vdd 0 {floor(trim_ota/2)}
etrim2 trim2 0 vdd 0 {trim_bq-2*floor(trim_bq/2)}
etrim3 trim3 0 vdd 0 {floor(trim_bq/2)}

xbias vdd_bias 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias
xmatch rfin src lret 0 lmatch
xdet vdd_det 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd_ota 0 det_out vref vg vbpo ota
xbq vdd_bq 0 det_out vref bq_out ibq1 ibq2 ibq3 biquad
xcmp vdd_cmp 0 bq_out vthr vthf wake ibc comparator

* MN1's current returns through the coil alone
vi_mn1 lret 0 0

cw_src src 0 2f
cw_vg vg 0 2f
cw_det_out det_out 0 4f
cw_vref vref 0 5f
cw_vthr vthr 0 2f
cw_vthf vthf 0 2f
cw_vbnc vbnc 0 3f
cw_vbpo vbpo 0 2f
cw_ibd ibd 0 2f
cw_ibdc ibdc 0 2f
cw_ibc ibc 0 2f
cw_ibq1 ibq1 0 2f
cw_ibq2 ibq2 0 2f
cw_ibq3 ibq3 0 2f
cw_bq_out bq_out 0 2f
cw_wake wake 0 2f
cwake wake 0 50f

rsource rfin 0 50
cpad rfin 0 200f

* an idle transient as in the power bench, since a failed operating point
* would pass for one
.save i(vdd) i(vi_ref) i(vi_bias) i(vi_det) i(vi_ota) i(vi_bq) i(vi_cmp) i(vi_mn1) v(vdd) v(wake)
.tran 1u 1m

.control
run
meas tran supply_current avg i(vdd) from=0.8m to=1m
meas tran ref_current avg i(vi_ref) from=0.8m to=1m
meas tran bias_current avg i(vi_bias) from=0.8m to=1m
meas tran det_current avg i(vi_det) from=0.8m to=1m
meas tran ota_current avg i(vi_ota) from=0.8m to=1m
meas tran bq_current avg i(vi_bq) from=0.8m to=1m
meas tran cmp_current avg i(vi_cmp) from=0.8m to=1m
meas tran mn1_current avg i(vi_mn1) from=0.8m to=1m
meas tran wake_max max v(wake) from=0.8m to=1m
meas tran supply_volts find v(vdd) at=1m

let ref_na = ref_current*1e9
let bias_na = bias_current*1e9
let det_na = det_current*1e9
let ota_na = ota_current*1e9
let bq_na = bq_current*1e9
let cmp_na = cmp_current*1e9
let total_na = -supply_current*1e9
let sum_na = ref_na + bias_na + det_na + ota_na + bq_na + cmp_na
let ref_uw = ref_na*supply_volts/1000
let bias_uw = bias_na*supply_volts/1000
let det_uw = det_na*supply_volts/1000
let ota_uw = ota_na*supply_volts/1000
let bq_uw = bq_na*supply_volts/1000
let cmp_uw = cmp_na*supply_volts/1000
let total_uw = total_na*supply_volts/1000
let mn1_na = mn1_current*1e9
echo "ref_na = $&ref_na"
echo "bias_na = $&bias_na"
echo "det_na = $&det_na"
echo "ota_na = $&ota_na"
echo "bq_na = $&bq_na"
echo "cmp_na = $&cmp_na"
echo "total_na = $&total_na"
echo "sum_na = $&sum_na"
echo "ref_uw = $&ref_uw"
echo "bias_uw = $&bias_uw"
echo "det_uw = $&det_uw"
echo "ota_uw = $&ota_uw"
echo "bq_uw = $&bq_uw"
echo "cmp_uw = $&cmp_uw"
echo "total_uw = $&total_uw"
echo "mn1_na = $&mn1_na"
echo "wake_max = $&wake_max"
.endc
.end
