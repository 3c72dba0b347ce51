"""Block simulations that give the model its parameters at one corner.

Every deck runs on the corner's header and cell netlist from signoff, so the
detector and OTA are their extracted layout where sign-off simulates them so.
"""

import fcntl
import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from . import spice
from .spice import ROOT, SimulationError, fill, need, read_table, run_deck

BENCHES = f"{ROOT}/benches"
CARRIER = 2.45e9
NOISE_BAND = (1e3, 90e3)
OVERDRIVES_MV = [5, 10, 20, 50, 100, 200]
RF_AMPLITUDES_MV = [10, 20, 40, 80, 160, 320]
OFFSET_SEEDS = range(1, 101)
LOAD_RANGE = (-0.15, 0.8)
# cell sweeps as (centre, span, step) of X (V), and OUT's levels about VREF
# as (lowest, highest, step)
CELL_SWEEP = (0.0, 0.4, 0.004)
OUTPUT_SWEEP = (0.0, 0.25, 0.005)
OUTPUT_LEVELS = (-0.15, 0.45, 0.05)
# averaging window of the carrier runs, after N1 has settled (s)
RF_WINDOW = (60e-9, 100e-9)


# chain from its blocks, as the detector's baseband bench builds it
DETECTOR_LOOP = f"""
.include {BENCHES}/detector_setup.inc
vbaseband lret 0 dc 0 ac 1
xmatch rfin src lret 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
xota vdd 0 det_out vref vg vbpo ota
isource 0 src dc 0 ac 0

.control
set wr_singlescale
op
let id_na = i(vbaseband)*1e9
let vg = v(vg)
let det_out = v(det_out)
let vref = v(vref)
let vthr = v(vthr)
let vthf = v(vthf)
let bq_out = v(bq_out)
let v2 = v(xbiquad.v2)
echo "id_na = $&id_na"
echo "vg = $&vg"
echo "det_out = $&det_out"
echo "vref = $&vref"
echo "vthr = $&vthr"
echo "vthf = $&vthf"
echo "bq_out = $&bq_out"
echo "v2 = $&v2"

ac dec 40 10 10meg
let det_mag = mag(v(det_out))
let bq_mag = mag(v(bq_out))
wrdata detector_ac.txt det_mag bq_mag
destroy all

noise v(bq_out) vbaseband dec 20 1 10meg
setplot noise1
wrdata noise.txt onoise_spectrum
destroy all

* impedance at SRC at the carrier, which the detector's own current loads
alter @vbaseband[acmag]=0
alter @isource[acmag]=1
ac lin 1 @CARRIER@ @CARRIER@
let source_ohms = mag(v(src))
echo "source_ohms = $&source_ohms"
.endc
.end
"""

# the match's gain at the carrier, from the whole front end
MATCH = f"""
.include {BENCHES}/front_end.inc
vdd vdd 0 {{vdd}}
vrf source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 200f

.control
ac lin 1 {CARRIER:g} {CARRIER:g}
let match_gain = mag(v(xdut.src))/0.5
echo "match_gain = $&match_gain"
.endc
.end
"""

# MN1's drain current against its source voltage, and the current that
# DET_OUT's load gives against DET_OUT, gate and drain held at their
# operating point so that the operating point is not in doubt
DETECTOR_HELD = f"""
.include {BENCHES}/bias_setup.inc
vbaseband lret 0 dc 0
* RFIN left floating lets the operating point settle with VREF near 0.34 V
rsource rfin 0 50
xmatch rfin src lret 0 lmatch
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
vgate vg 0 @VG@
vhold det_out 0 @DET_OUT@

.control
set wr_singlescale
op
let vref = v(vref)
echo "vref = $&vref"
dc vbaseband -0.8 0.3 0.004
let drain = -i(vhold)
wrdata detector_law.txt drain
destroy all
dc vhold @LOW@ @HIGH@ 0.004
wrdata detector_load.txt i(vhold)
.endc
.end
"""

# MN1's rectified current at the carrier, source driven by a sine with its
# gate and drain held: the DC law misses what N1's own carrier swing adds
DETECTOR_RF = f"""
.include {BENCHES}/bias_setup.inc
vsource src 0 sin(0 0 {CARRIER:g})
xdut vdd 0 src vg det_out vref vbnc ibd ibdc detector
vgate vg 0 @VG@
vhold det_out 0 @DET_OUT@
.option reltol=1e-5 abstol=1e-15

.control
op
let vref = v(vref)
echo "vref = $&vref"
set amplitudes = ( 0 @AMPLITUDES@ )
foreach mv $amplitudes
  let amplitude = $mv/1000
  alter @vsource[sin] = [ 0 $&amplitude {CARRIER:g} ]
  tran 10p @RF_END@ 0 10p
  meas tran drain avg i(vhold) from=@RF_START@ to=@RF_END@
  let drain_na = -drain*1e9
  echo "drain_$mv = $&drain_na"
  destroy all
end
.endc
.end
"""

# each transconductor in place, driven from one sweep of X: the OTA from
# DET_OUT against VREF, gm_in from IN against REF, gm_q from V2 against its
# own output and gm from BQ_OUT against REF. gm_in's and gm_q's outputs sit
# on OUT, which a second sweep moves so that their compression near the
# clamp is measured; the OTA's output is held at VG and gm's at V2. The
# current of gm_in's fixed source and of gm_q's tail set how far their mirror
# diodes' currents move with the output.
CELLS = f"""
.include {BENCHES}/bias_setup.inc
vx x 0 0
vout out 0 @VREF@
vref_hold vref_hold 0 @VREF@
xota vdd 0 ota_inp vref_hold ota_out vbpo ota
eota ota_inp vref_hold x 0 1
vota_out ota_out 0 @VG@
xin vdd 0 vref_hold in_inn in_out ibq1 gm_in
ein in_inn vref_hold x 0 -1
vin_out in_out out 0
xq vdd 0 q_inp q_out q_out ibq2 gm_q
eq q_inp q_out x 0 1
vq_out q_out out 0
xa vdd 0 vref_hold a_inn a_out ibq3 gm
ea a_inn vref_hold x 0 -1
va_out a_out 0 @V2@

.control
set wr_singlescale
op
let vref = v(vref)
echo "vref = $&vref"
let gm_in_source_na = abs(@m.xin.xms.msky130_fd_pr__pfet_01v8[id])*1e9
let gm_q_tail_na = abs(@m.xq.xmt.msky130_fd_pr__pfet_01v8[id])*1e9
echo "gm_in_source_na = $&gm_in_source_na"
echo "gm_q_tail_na = $&gm_q_tail_na"
dc vx @SWEEP@
wrdata held_transfer.txt i(vota_out) i(va_out)
destroy all
dc vx @OUTPUT_SWEEP@ vout @LEVELS@
wrdata output_transfer.txt i(vin_out) i(vq_out)
.endc
.end
"""

BIQUAD_AC = f"""
.include {ROOT}/spice/biquad.spice
.include {BENCHES}/bias_setup.inc
vin det_out 0 dc @VREF@ ac 1
xbiquad vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 biquad
* loaded by the comparator's input, as in the chain
xcmp vdd 0 bq_out vthr vthf wake ibc comparator
cwake wake 0 50f

.control
set wr_singlescale
ac dec 40 10 10meg
let bq_mag = mag(v(bq_out))
wrdata biquad_ac.txt bq_mag
.endc
.end
"""

# thresholds from a slow sweep, then delays of steps beyond each one
COMPARATOR = f"""
.include {BENCHES}/bias_setup.inc
vin inp 0 pwl(0 @VREF@ 20u @VREF@ 1020u @HIGH@ 2020u @LOW@)
xcmp vdd 0 inp vthr vthf out ibc comparator
cload out 0 50f
.option method=gear

.control
set overdrives = ( @OVERDRIVES@ )
tran 0.5u 2020u
let half = v(vdd)[0]/2
meas tran rise_trip find v(inp) when v(out)=half rise=1 from=20u
* on so slow a ramp the output can chatter for a microsecond as it rises
* (ss), so the falling trip is taken once the ramp has turned
meas tran fall_trip find v(inp) when v(out)=half fall=1 from=1020u
meas tran ladder_vref find v(vref) at=10u
meas tran ladder_vthr find v(vthr) at=10u
meas tran ladder_vthf find v(vthf) at=10u
let rise_trip_mv = (rise_trip - ladder_vref)*1000
let fall_trip_mv = (fall_trip - ladder_vref)*1000
echo "vref = $&ladder_vref"
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
let vthr_mv = (ladder_vthr - ladder_vref)*1000
let vthf_mv = (ladder_vthf - ladder_vref)*1000
echo "vthr_mv = $&vthr_mv"
echo "vthf_mv = $&vthf_mv"
set vr = "$&ladder_vref"
set half = "$&half"
set rise_trip = "$&rise_trip"
set fall_trip = "$&fall_trip"
destroy all
foreach mv $overdrives
  let high = $rise_trip + $mv/1000
  let low = $fall_trip - $mv/1000
  alter @vin[pwl] = [ 0 $vr 20u $vr 20.001u $&high 120u $&high 120.001u $&low 220u $&low ]
  tran 0.02u 220u
  meas tran t_rise when v(out)=$half rise=1 from=20u
  meas tran t_fall when v(out)=$half fall=1 from=120u
  let delay_rise = (t_rise - 20.0005u)*1e6
  let delay_fall = (t_fall - 120.0005u)*1e6
  echo "delay_rise_$mv = $&delay_rise"
  echo "delay_fall_$mv = $&delay_fall"
  destroy all
end
.endc
.end
"""

# one mismatch sample: BQ_OUT's idle offset and the comparator's falling trip
OFFSET = f"""
.include {ROOT}/spice/biquad.spice
.include {BENCHES}/bias_setup.inc
xbiquad vdd 0 vref vref bq_out ibq1 ibq2 ibq3 biquad
* the ramp rides on the sample's own VREF, which the ladder's mismatch moves;
* a step sets WAKE high, and only the falling ramp is read
vramp ramp 0 pwl(0 0 10u 0 10.1u 0.1 20u 0.1 120u 0)
bin inp 0 v=v(vref)+v(ramp)
xcmp vdd 0 inp vthr vthf out ibc comparator
cload out 0 50f
.option method=gear

.control
op
let bq_offset_mv = (v(bq_out) - v(vref))*1000
echo "bq_offset_mv = $&bq_offset_mv"
tran 0.2u 120u
let half = v(vdd)[0]/2
meas tran fall_trip find v(ramp) when v(out)=half fall=1 from=20u
let fall_trip_mv = fall_trip*1000
echo "fall_trip_mv = $&fall_trip_mv"
.endc
.end
"""


def transfer(setup, name, columns=2):
    table = read_table(setup.folder / name, columns)
    return table[:, 0], table[:, 1:]


def sweep_points(centre, span, step):
    return f"{centre - span:.6f} {centre + span + step / 4:.6f} {step}"


def bandpass_edges(frequency, magnitude):
    """Peak and the two -3 dB frequencies of a measured band, interpolated in
    log frequency."""
    peak_index = int(np.argmax(magnitude))
    peak = magnitude[peak_index]
    level = peak / np.sqrt(2)
    below = np.nonzero(magnitude[:peak_index] < level)[0]
    above = np.nonzero(magnitude[peak_index:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise SimulationError("band has no -3 dB edge inside the AC sweep")
    low = below[-1]
    high = peak_index + above[0]

    def cross(first, second):
        x = np.log([frequency[first], frequency[second]])
        y = [magnitude[first], magnitude[second]]
        return float(np.exp(np.interp(level, sorted(y), x if y[0] < y[1] else x[::-1])))

    return float(peak), cross(low, low + 1), cross(high - 1, high)


def same_point(figures, vref, source):
    """The bias block has a false operating point with its currents off."""
    value = need(figures, ["vref"], source)[0]
    if abs(value - vref) > 1e-3:
        raise SimulationError(f"{source} settled with VREF at {value:.4f} V, not {vref:.4f} V")


def detector(setup, parameters):
    figures = run_deck(setup, "detector_loop", fill(DETECTOR_LOOP, CARRIER=f"{CARRIER:g}"))
    id_na, vg, det_out, vref, vthr, vthf, bq_out, v2, source_ohms = need(
        figures, ["id_na", "vg", "det_out", "vref", "vthr", "vthf", "bq_out", "v2", "source_ohms"],
        "detector_loop")
    parameters.update(id=id_na * 1e-9, vg=vg, det_out=det_out, vref=vref, vthr=vthr,
                      vthf=vthf, bq_idle=bq_out, v2_idle=v2, source_ohms=source_ohms)

    frequency, columns = transfer(setup, "detector_ac.txt", 3)
    peak, low, high = bandpass_edges(frequency, columns[:, 0])
    parameters.update(det_peak=peak, det_fa=low, det_fb=high)
    bq_peak, bq_low, bq_high = bandpass_edges(frequency, columns[:, 1])
    parameters.update(chain_peak=bq_peak, chain_fa=bq_low, chain_fb=bq_high)

    frequency, density = transfer(setup, "noise.txt")
    parameters.update(noise_frequency=frequency.tolist(), noise_density=density[:, 0].tolist())

    figures = run_deck(setup, "match", MATCH)
    parameters["match_gain"] = need(figures, ["match_gain"], "match")[0]

    figures = run_deck(setup, "detector_held", fill(DETECTOR_HELD, VG=vg, DET_OUT=det_out,
                                                    LOW=LOAD_RANGE[0], HIGH=LOAD_RANGE[1]))
    same_point(figures, vref, "detector_held")
    source, drain = transfer(setup, "detector_law.txt")
    parameters.update(law_source=source.tolist(), law_drain=drain[:, 0].tolist())

    figures = run_deck(setup, "detector_rf", fill(
        DETECTOR_RF, VG=vg, DET_OUT=det_out, AMPLITUDES=" ".join(map(str, RF_AMPLITUDES_MV)),
        RF_START=f"{RF_WINDOW[0]:g}", RF_END=f"{RF_WINDOW[1]:g}"))
    same_point(figures, vref, "detector_rf")
    drains = need(figures, [f"drain_{mv}" for mv in [0] + RF_AMPLITUDES_MV], "detector_rf")
    parameters.update(rf_amplitude=[mv * 1e-3 for mv in RF_AMPLITUDES_MV],
                      rf_rectified=[(value - drains[0]) * 1e-9 for value in drains[1:]])

    # the holding source takes the current that a sink would have to draw
    det, sink = transfer(setup, "detector_load.txt")
    if np.any(np.diff(sink[:, 0]) >= 0):
        raise SimulationError("the current drawn from DET_OUT does not fall steadily as it rises")
    parameters.update(load_current=sink[:, 0].tolist(), load_voltage=det.tolist())


def cells(setup, parameters):
    vref, vg, v2 = parameters["vref"], parameters["vg"], parameters["v2_idle"]
    low, high, step = OUTPUT_LEVELS
    levels = np.arange(low, high + step / 2, step)
    figures = run_deck(setup, "cells", fill(
        CELLS, VREF=vref, VG=vg, V2=v2, SWEEP=sweep_points(*CELL_SWEEP),
        OUTPUT_SWEEP=sweep_points(*OUTPUT_SWEEP),
        LEVELS=f"{vref + low:.6f} {vref + levels[-1] + step / 4:.6f} {step}"))
    same_point(figures, vref, "cells")
    source_in, tail_q = need(figures, ["gm_in_source_na", "gm_q_tail_na"], "cells")
    parameters.update(gm_in_source=source_in * 1e-9, gm_q_tail=tail_q * 1e-9)

    # ngspice's source current runs into its positive node, so a holding
    # source reads the current that the cell delivers
    table = read_table(setup.folder / "held_transfer.txt", 3)
    for column, name in ((1, "ota"), (2, "gm")):
        parameters[f"{name}_input"] = table[:, 0].tolist()
        parameters[f"{name}_current"] = table[:, column].tolist()
    table = read_table(setup.folder / "output_transfer.txt", 3)
    x = np.arange(-OUTPUT_SWEEP[1], OUTPUT_SWEEP[1] + OUTPUT_SWEEP[2] / 2, OUTPUT_SWEEP[2])
    if len(table) != len(x) * len(levels):
        raise SimulationError(f"output sweep of the cells has {len(table)} points, "
                              f"expected {len(x)} by {len(levels)}")
    if not np.allclose(table[:len(x), 0], x, atol=1e-9):
        raise SimulationError("output sweep of the cells is not on its input grid")
    for column, name in ((1, "gm_in"), (2, "gm_q")):
        parameters[f"{name}_input"] = x.tolist()
        parameters[f"{name}_output"] = (vref + levels).tolist()
        parameters[f"{name}_current"] = table[:, column].reshape(len(levels), len(x)).tolist()

    run_deck(setup, "biquad_ac", fill(BIQUAD_AC, VREF=vref))
    frequency, magnitude = transfer(setup, "biquad_ac.txt")
    peak, low_edge, high_edge = bandpass_edges(frequency, magnitude[:, 0])
    parameters.update(bq_peak=peak, bq_fa=low_edge, bq_fb=high_edge,
                      bq_ac_frequency=frequency.tolist(), bq_ac_magnitude=magnitude[:, 0].tolist())


def comparator(setup, parameters):
    vref = parameters["vref"]
    figures = run_deck(setup, "comparator", fill(
        COMPARATOR, VREF=vref, HIGH=vref + 0.12, LOW=vref - 0.02,
        OVERDRIVES=" ".join(str(mv) for mv in OVERDRIVES_MV)))
    same_point(figures, vref, "comparator")
    rise, fall = need(figures, ["rise_trip_mv", "fall_trip_mv"], "comparator")
    parameters.update(rise_trip=rise * 1e-3, fall_trip=fall * 1e-3)
    names = [f"delay_{edge}_{mv}" for edge in ("rise", "fall") for mv in OVERDRIVES_MV]
    delays = need(figures, names, "comparator")
    count = len(OVERDRIVES_MV)
    parameters.update(overdrive=[mv * 1e-3 for mv in OVERDRIVES_MV],
                      delay_rise=[value * 1e-6 for value in delays[:count]],
                      delay_fall=[value * 1e-6 for value in delays[count:]])


def offset_sigma(setup, parameters, seeds=OFFSET_SEEDS):
    """Sigma of the falling trip above BQ_OUT's idle level over mismatch
    samples of the biquad, comparator and ladder, with fixed seeds."""
    deck = OFFSET
    gaps = []
    for seed in seeds:
        header = setup.mismatch_header(seed)
        figures = run_deck(setup, f"offset_seed{seed}", deck, header=header)
        bq_offset, fall_trip = need(figures, ["bq_offset_mv", "fall_trip_mv"], f"offset seed {seed}")
        gaps.append(fall_trip - bq_offset)
    gaps = np.array(gaps)
    parameters.update(offset_samples=len(gaps), offset_mean=float(gaps.mean()) * 1e-3,
                      offset_sigma=float(gaps.std(ddof=1)) * 1e-3)


OFFSET_KEYS = ("offset_samples", "offset_mean", "offset_sigma")


def inputs_key(setup):
    """A hash of everything the block simulations read: the corner's header,
    the cell netlist without its comment lines (signoff names the bench in
    the first), the corner and supply, and this package's deck templates."""
    digest = hashlib.sha256()
    netlist = "".join(line for line in setup.netlist.read_text().splitlines(keepends=True)
                      if not line.startswith("*"))
    for text in (setup.header.read_text(), netlist, f"{setup.corner} {setup.vdd!r}",
                 Path(__file__).read_text(), Path(spice.__file__).read_text()):
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def shared_folder(setup):
    """The folder that the model's benches of one signoff run share: signoff
    runs a bench in RUN/spec/BENCH/CORNER and empties RUN at every run, so
    nothing is shared between runs."""
    spec = setup.folder.parent.parent
    if spec.name != "spec":
        return None
    return spec.parent / "model_blocks"


def characterise(setup, offsets=True):
    """The model's parameters at the setup's corner. model_pattern and
    model_gain run the same block simulations at each corner; within one
    signoff run the first of the two to take the inputs' lock runs them and
    the other reads the result, so each block simulation runs once a corner
    (the offset samples only for a bench that asks for them). The result
    does not depend on which bench ran first: a bench that does not ask for
    the offsets never sees them."""
    shared = shared_folder(setup)
    if shared is None:
        return write_parameters(setup, simulate(setup, {}, offsets), offsets)
    shared.mkdir(parents=True, exist_ok=True)
    key = inputs_key(setup)
    store = shared / f"{key}.json"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        parameters = json.loads(store.read_text()) if store.is_file() else {}
        if parameters:
            print(f"block simulations read from {store}", file=sys.stderr)
        parameters = simulate(setup, parameters, offsets)
        store.write_text(json.dumps(parameters, indent=1))
    return write_parameters(setup, parameters, offsets)


def simulate(setup, parameters, offsets):
    """Run whatever part of the block simulations parameters does not hold yet."""
    if not parameters:
        parameters = {"corner": setup.corner, "vdd": setup.vdd}
        detector(setup, parameters)
        cells(setup, parameters)
        comparator(setup, parameters)
    if offsets and "offset_sigma" not in parameters:
        offset_sigma(setup, parameters)
    return parameters


def write_parameters(setup, parameters, offsets):
    if not offsets:
        parameters = {name: value for name, value in parameters.items() if name not in OFFSET_KEYS}
    (setup.folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    return parameters


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no model parameters at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise SimulationError(f"garbled model parameters in {path}: {problem}") from None
