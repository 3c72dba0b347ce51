* MN1's idle current and the weak-mark step over mismatch
.include ../build/xschem/bias.spice
.include ../build/xschem/lmatch.spice
.include ../build/xschem/detector.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/gm_in.spice
.include ../build/xschem/gm_q.spice
.include ../build/xschem/gm.spice
.include ../build/xschem/comparator.spice
.include detector_setup.inc
vret lret 0 0
xmatch rfin src lret 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd 0 det_out vref vg vbpo ota

* small-signal mark current into DET_OUT
itest 0 det_out dc 0 ac 1n

.save v(vref) v(det_out) v(vg) v(bq_out) i(vret) i(vdd)
.tran 0.1u 20u

.control
run
meas tran id_ret avg i(vret) from=10u to=20u
meas tran vref_v avg v(vref) from=10u to=20u
meas tran vg_v avg v(vg) from=10u to=20u
meas tran det_v avg v(det_out) from=10u to=20u
meas tran bq_v avg v(bq_out) from=10u to=20u
let id_na = id_ret*1e9
let vref_mv = vref_v*1000
let vg_mv = vg_v*1000
let det_offset_mv = (det_v - vref_v)*1000
echo "id_na = $&id_na"
echo "vref_mv = $&vref_mv"
echo "vg_mv = $&vg_mv"
echo "det_offset_mv = $&det_offset_mv"
set id_text = "$&id_ret"

* the weak-mark step at BQ_OUT is MN1's current times this transimpedance
ac lin 1 20k 20k
let zbq_mohm = mag(v(bq_out))/1e-3
let zdet_mohm = mag(v(det_out))/1e-3
let bq_gain = zbq_mohm/zdet_mohm
let step_v = $id_text*zbq_mohm*1e6
echo "step_v = $&step_v"
echo "zbq_mohm = $&zbq_mohm"
echo "zdet_mohm = $&zdet_mohm"
echo "bq_gain = $&bq_gain"
.endc
.end
