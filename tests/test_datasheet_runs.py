import re
from pathlib import Path

import numpy as np
import pytest

from biowur import datasheet_runs
from biowur.datasheet_runs import (DRIFT_FIGURES, bench_figures, case_header, drift_deck, drift_figures,
                                   log_figures, ripple_mv, supply_peak, worst)
from biowur.model.spice import Setup, SimulationError
from biowur.noise_blocks import NoiseError, block_noise, device_totals, read_entries

OUTPUT = """match_ac tt: gain_at=5.0078, s11_db_2g45=-19.001, peak_ghz=2.508, wake_max=1.3e-08..1.3e-08
Not a sign-off. Schematic of bias, lmatch; runs in build/signoff/datasheet.match_ac.tt/spec
"""


def test_named_figures_as_numbers():
    assert bench_figures(OUTPUT, "match_ac", ["s11_db_2g45", "peak_ghz"]) == {"s11_db_2g45": -19.001,
                                                                            "peak_ghz": 2.508}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="det_db"):
        bench_figures(OUTPUT, "match_ac", ["peak_ghz", "det_db"])


def test_range_is_not_one_number():
    with pytest.raises(ValueError, match="wake_max"):
        bench_figures(OUTPUT, "match_ac", ["wake_max"])


@pytest.mark.parametrize("line", [
    "match_ac tt: gain_at 5.0, peak_ghz=2.5",
    "match_ac tt: peak_ghz=2.5, det_db=",
    "match_ac tt: ngspice: Error: indexing a scalar (r_coil); see run.log",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        bench_figures(line + "\n", "match_ac", ["peak_ghz"])


def test_non_finite_figure_fails():
    with pytest.raises(ValueError, match="finite"):
        bench_figures("match_ac tt: peak_ghz=nan\n", "match_ac", ["peak_ghz"])


def test_time_out_fails():
    text = "sens ss: ngspice had not finished after 60 minutes; see build/signoff/sens/ss/run.log\n"
    with pytest.raises(ValueError):
        bench_figures(text, "sens", ["noise_uv"])


SUMMARY = """onoise_total = 5e-06
onoise_total.m.xdut.xdet.x85.msky130_fd_pr__nfet_01v8_lvt = 3e-06
onoise_total.m.xdut.xdet.x85.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-06
onoise_total_r.xdut.xdet.x1.x0.rbody = 1e-06
onoise_total_r.xdut.xdet.x1.x0.rbody_thermal = 1e-06
onoise_total_r.xdut.xdet.x3.x0.rbody = 1e-06
onoise_total.m.xdut.xdet.x9.msky130_fd_pr__nfet_01v8_lvt = 1e-06
onoise_total.m.xdut.xdet.x7.msky130_fd_pr__pfet_01v8 = 2e-06
onoise_total.m.xdut.xdet.x20.msky130_fd_pr__pfet_01v8 = 1e-06
onoise_total.m.xdut.xdet.x21.msky130_fd_pr__pfet_01v8 = 1e-06
onoise_total.m.xdut.xdet.x30.msky130_fd_pr__pfet_01v8 = 1e-06
onoise_total.m.xdut.xbias.xmno1.msky130_fd_pr__nfet_01v8 = 2e-06
onoise_total.m.xdut.xbq.xloop.xin.xmirror_in.msky130_fd_pr__nfet_01v8 = 2e-06
onoise_total.m.xdut.xbq.xloop.xin.xmirror_out.msky130_fd_pr__nfet_01v8 = 2e-06
onoise_total_r.xdut.xbq.xloop.xin.xrdeg.x0.rbody = 1e-06
onoise_total_r.xdut.xbq.xloop.xin.xr1.x0.rbody = 1e-06
onoise_total.m.xdut.xbq.xloop.xin.xm1.msky130_fd_pr__pfet_01v8_lvt = 1e-06
onoise_total.m.xdut.xbq.xloop.xq.xm3.msky130_fd_pr__nfet_01v8 = 1e-06
onoise_total.m.xdut.xbq.xloop.xq.xm4.msky130_fd_pr__nfet_01v8 = 1e-06
onoise_total_rsource = 1e-07
onoise_total_rsource_thermal = 1e-07
"""

# the extracted detector numbers its devices: MP1 is X20 and X21 (X30 is a
# capacitor-connected PMOS on the filtered gate), MP2 is X7
CELLS = """.subckt detector VDD VSS SRC VG DET_OUT VREF VBNC IBD IBDC
X85 SRC VG n1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X9 DET_OUT vbncf n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X1 DET_OUT net_a VSS sky130_fd_pr__res_high_po_0p35 l=92.11
X3 net_a VSS VSS sky130_fd_pr__res_high_po_0p35 l=92.11
X7 DET_OUT IBDC n2 VDD sky130_fd_pr__pfet_01v8 w=1 l=10
X20 n2 vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20
X21 VDD vbpf n2 VDD sky130_fd_pr__pfet_01v8 w=2 l=20
X30 VDD vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=19
.ends
.subckt bias VDD VSS IREF
XMNO1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
.ends
* the mirror renamed and degenerated on its output side
.subckt gm_in VDD VSS INP INN OUT IB
XM1 MA INP SP TAIL sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XR1 SP TAIL TAIL sky130_fd_pr__res_high_po_0p35 L=120 mult=1 m=1
XMIRROR_IN MA MA VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMIRROR_OUT OUT MA SD VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XRDEG SD VSS VSS sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
.ends
.subckt gm_q VDD VSS INP INN OUT IB
XM3 MA MA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1
+ nf=1
XM4 OUT MA VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
.ends
"""

DECK = """* noise at BQ_OUT
.subckt biquad VDD VSS IN REF OUT IB1 IB2 IB3
Xloop VDD VSS IN REF OUT V2 V2 IB1 IB2 IB3 biquad_open $ loop closed
.ends
.subckt biquad_open VDD VSS IN REF OUT V2 V2B IB1 IB2 IB3
Xin VDD VSS REF IN OUT IB1 gm_in
Xq VDD VSS V2B OUT OUT IB2 gm_q
.ends
.subckt biowur VDD VSS RFIN IREF
xbias VDD VSS IREF bias
xdet VDD VSS SRC VG DET_OUT VREF VBNC IBD IBDC detector
xbq VDD VSS DET_OUT VREF BQ_OUT IBQ1 IBQ2 IBQ3 biquad
.ends
xdut vdd 0 rfin iref biowur
rsource source rfin 50
.control
noise v(xdut.bq_out) vnoise dec 20 1k 90k 1
print all > noise_devices.txt
.endc
.end
"""


def test_devices_without_their_generators():
    total, devices = device_totals(read_entries(SUMMARY))
    assert total == 5e-06
    assert "r.xdut.xdet.x1.x0.rbody" in devices
    assert "rsource" in devices
    assert not any(name.endswith((".id", "_thermal")) for name in devices)
    assert len(devices) == 17


def test_blocks_by_path_and_connectivity():
    _, power, _ = block_noise(read_entries(SUMMARY), CELLS, DECK)
    assert power["pair"] == pytest.approx(10e-12)
    assert power["rd"] == pytest.approx(2e-12)
    assert power["load"] == pytest.approx(7e-12)
    assert power["bias"] == pytest.approx(4e-12)
    assert power["biquad"] == pytest.approx(13e-12)
    assert power["match"] == pytest.approx(1e-14)


def test_groups_by_instance_path():
    _, _, groups = block_noise(read_entries(SUMMARY), CELLS, DECK)
    # the renamed mirror with its source resistor, not the input pair's resistor
    assert groups["gm_in_mirror"] == pytest.approx(9e-12)
    assert groups["gm_q_mirror"] == pytest.approx(2e-12)
    # MP1's two fingers, not MP2 or the gate capacitor's PMOS
    assert groups["mp1"] == pytest.approx(2e-12)


def test_unknown_device_fails():
    with pytest.raises(NoiseError):
        block_noise(read_entries(SUMMARY + "onoise_total.m.xdut.xdet.x99.msky130_fd_pr__nfet_01v8 = 1e-06\n"),
                    CELLS, DECK)


def test_device_missing_from_its_cell_fails():
    entry = "onoise_total.m.xdut.xbq.xloop.xin.xm3.msky130_fd_pr__nfet_01v8 = 1e-06\n"
    with pytest.raises(NoiseError, match="xm3"):
        block_noise(read_entries(SUMMARY + entry), CELLS, DECK)


def test_mirror_without_diode_fails():
    cells = CELLS.replace("XMIRROR_IN MA MA VSS", "XMIRROR_IN MA INP VSS")
    with pytest.raises(NoiseError, match="gm_in"):
        block_noise(read_entries(SUMMARY), cells, DECK)


def test_group_without_noise_fails():
    summary = "".join(line + "\n" for line in SUMMARY.splitlines() if ".xq." not in line)
    with pytest.raises(NoiseError, match="gm_q_mirror"):
        block_noise(read_entries(summary), CELLS, DECK)


def test_degenerated_mp1():
    cells = CELLS.replace("X20 n2 vbpf VDD", "X20 n2 vbpf s1").replace("X21 VDD vbpf n2", "X21 s1 vbpf n2")
    cells = cells.replace("X30 VDD", "X40 s1 VDD VDD sky130_fd_pr__res_high_po_0p35 l=100\nX30 VDD")
    _, power, groups = block_noise(read_entries(SUMMARY), cells, DECK)
    assert groups["mp1"] == pytest.approx(2e-12)
    assert power["load"] == pytest.approx(7e-12)


def test_mp1_off_the_supply_fails():
    cells = CELLS.replace("X20 n2 vbpf VDD", "X20 n2 vbpf s1")
    with pytest.raises(NoiseError, match="VDD"):
        block_noise(read_entries(SUMMARY), cells, DECK)


def test_detector_without_mp1_fails():
    cells = CELLS.replace("X20 n2 vbpf VDD", "X20 n3 vbpf VDD").replace("X21 VDD vbpf n2", "X21 VDD vbpf n3")
    with pytest.raises(NoiseError, match="MP1"):
        block_noise(read_entries(SUMMARY), cells, DECK)


def test_garbled_summary_fails():
    with pytest.raises(NoiseError):
        read_entries(SUMMARY + "onoise_total.m.xdut.xbq = \n")


# figures beyond signoff's line

def test_truncated_line_takes_the_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("samples = 20\ndiff_worst_mv = -1.4524\n")
    text = "drift tt: samples=20, idle_own_mean_mv=-2.55 and 39 more\n"
    assert bench_figures(text, "drift", ["samples", "diff_worst_mv"], [log]) == {"samples": 20,
                                                                               "diff_worst_mv": -1.4524}


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        bench_figures("drift tt: samples=20\n", "drift", ["samples"], [tmp_path / "command.log"])


def test_two_values_in_the_logs_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("total_uv = 1195.7\ntotal_uv = 1.2\n")
    with pytest.raises(ValueError, match="twice"):
        log_figures([log])


def test_a_cell_rebuilt_during_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "run_folder", lambda bench, corner: tmp_path / bench / corner)
    for bench, corner, length in (("sens", "tt", "L=4"), ("drift", "tt", "L=4"), ("drift", "ss", "L=16")):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / "cells.spice").write_text(
            f"* {bench}\n.subckt gm_q VDD VSS\nXM3 MA MA VSS VSS sky130_fd_pr__nfet_01v8 {length} W=1\n.ends\n")
    assert datasheet_runs.netlist_check([("sens", "tt"), ("drift", "tt")]) == []
    failures = datasheet_runs.netlist_check([("sens", "tt"), ("drift", "tt"), ("drift", "ss")])
    assert len(failures) == 1 and "gm_q" in failures[0] and "drift at ss" in failures[0]


# drift

def samples(*values):
    return np.array(values, dtype=float)


def test_drift_from_the_own_condition():
    own = {"idle": samples(-2, -3), "trip": samples(5, 4), "diff": samples(-7, -7)}
    cases = {}
    for label, shift in (("cold", 0.4), ("hot", -0.6), ("low", 0.0), ("high", 0.1)):
        cases[label] = {"idle": own["idle"] + shift * samples(1, 2), "trip": own["trip"] + 0.1,
                        "diff": own["diff"] + shift * samples(1, 2) - 0.1}
    figures = drift_figures(own, cases)
    assert sorted(figures) == sorted(DRIFT_FIGURES)
    assert figures["samples"] == 2
    assert figures["diff_hot_mean_mv"] == pytest.approx(-0.6 * 1.5 - 0.1)
    assert figures["diff_hot_worst_mv"] == pytest.approx(-1.3)
    assert figures["idle_temp_worst_mv"] == pytest.approx(-2.0)
    assert figures["diff_worst_mv"] == pytest.approx(-1.3)


def test_cases_at_the_own_condition_reuse_it(monkeypatch):
    calls = []

    def fake_case(setup, deck, seed, label, temperature, supply):
        calls.append((seed, label))
        idle = -2.0 - 0.01 * temperature + 0.1 * seed
        trip = 5.0 + 0.005 * temperature - 0.5 * (supply - 1.8)
        return {"idle": idle, "trip": trip, "diff": idle - trip}

    class Corner:
        vdd = 1.62

    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    monkeypatch.setattr(datasheet_runs, "drift_case", fake_case)
    figures = datasheet_runs.drift_run(Corner())
    assert len(calls) == 3 * len(datasheet_runs.DRIFT_SEEDS)
    assert not any(label in ("cold", "low") for _, label in calls)
    assert figures["diff_cold_mean_mv"] == 0 and figures["diff_low_mean_mv"] == 0
    assert figures["diff_hot_mean_mv"] == pytest.approx(-0.7 - 0.35)
    assert figures["diff_high_mean_mv"] == pytest.approx(0.18)


def test_worst_keeps_its_sign():
    assert worst(samples(0.2, -0.5, 0.4)) == -0.5


def test_case_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    setup = Setup(header, netlist, tmp_path / "run")
    text = case_header(setup, 7, "hot", 70.0, 1.8).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert ".temp 70\n" in text and ".param vdd=1.8\n" in text and ".temp 27" not in text


def test_case_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(SimulationError, match="temp"):
        case_header(Setup(header, netlist, tmp_path / "run"), 1, "cold", 0.0, 1.8)


def test_drift_deck_includes_resolve():
    for path in re.findall(r"^\.include\s+(\S+)", drift_deck(), flags=re.M | re.I):
        assert Path(path).is_absolute() and Path(path).is_file()


# supply rejection

def test_supply_peak_in_the_band():
    curve = np.array([[100, -20.0], [1e3, -33.0], [50e3, -28.5], [89e3, -27.9], [2e5, -25.0]])
    assert supply_peak(curve) == (-27.9, 89e3)


def test_ripple_equal_to_the_noise():
    results = {("supply_rejection", "tt"): ({"peak_in_band_db": -20.0}, None),
               ("sens", "tt"): ({"noise_uv": 1200.0}, None)}
    assert ripple_mv(results, "tt") == pytest.approx(12.0)
