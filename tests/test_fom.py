import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from biowur import fom

THERMAL_VOLTAGE = 0.025852
SLOPE_FACTOR = 1.3
ROOT = Path(__file__).resolve().parents[1]


def exponential_device(gate, source):
    threshold = 0.4
    return 1e-7 * np.exp((gate - SLOPE_FACTOR * threshold) / (SLOPE_FACTOR * THERMAL_VOLTAGE)) \
        * np.exp(-source / THERMAL_VOLTAGE)


def square_law_device(gate, source, threshold=0.5, gain=2e-4):
    return gain * np.maximum(gate - source - threshold, 0.0) ** 2


def sweep(device):
    gate = fom.gate_grid()
    source = fom.source_grid()
    return gate, source, device(gate[:, None], source[None, :])


def write_sweep(path, gate, source, current, polarity=1):
    rows = [" ".join(fom.SWEEP_COLUMNS)]
    for gate_index, gate_voltage in enumerate(gate):
        for source_index, source_voltage in enumerate(source):
            drain = -polarity * current[gate_index, source_index]
            rows.append(f"{source_voltage:.12e} {gate_voltage:.12e} {source_voltage:.12e} 0 {drain:.12e}")
    path.write_text("\n".join(rows) + "\n")


# synthetic devices

def test_exponential_device_gives_thermal_voltage():
    figures = fom.figures_of_merit(*sweep(exponential_device), width=1.0, length=1.0)
    assert figures.gms_over_id == pytest.approx(1 / THERMAL_VOLTAGE, rel=0.02)
    assert figures.curvature_over_id == pytest.approx(1 / THERMAL_VOLTAGE**2, rel=0.02)
    assert figures.gm_over_id == pytest.approx(1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rel=0.02)
    assert fom.current_at_fraction(figures) is None


def test_square_law_device_gives_overdrive():
    threshold = 0.5
    figures = fom.figures_of_merit(*sweep(square_law_device), width=2.0, length=1.0)
    strong = figures.gate_voltage >= threshold + 0.05
    overdrive = figures.gate_voltage[strong] - threshold
    assert figures.gm_over_id[strong] == pytest.approx(2 / overdrive, rel=0.02)
    assert figures.gms_over_id[strong] == pytest.approx(2 / overdrive, rel=0.02)
    assert figures.curvature_over_id[strong] == pytest.approx(2 / overdrive**2, rel=0.02)
    assert figures.current_per_square == pytest.approx(figures.drain_current / 2)


def test_figures_are_read_at_a_current_per_square():
    figures = fom.figures_of_merit(*sweep(square_law_device), width=4.0, length=1.0)
    density = 5e-6
    overdrive = np.sqrt(4 * density / 2e-4)
    gm_over_id, gms_over_id, curvature_over_id = fom.values_at_density(figures, density)
    assert gm_over_id == pytest.approx(2 / overdrive, rel=0.02)
    assert gms_over_id == pytest.approx(2 / overdrive, rel=0.02)
    assert curvature_over_id == pytest.approx(2 / overdrive**2, rel=0.02)


@pytest.mark.parametrize("density", [0.0, -1e-9, np.nan, 1e-30, 1.0])
def test_density_outside_the_sweep_is_reported(density):
    figures = fom.figures_of_merit(*sweep(square_law_device), width=4.0, length=1.0)
    with pytest.raises(fom.FomError, match="per square"):
        fom.values_at_density(figures, density)


def test_swapped_source_sign_is_caught():
    gate = fom.gate_grid()
    source = fom.source_grid()
    current = exponential_device(gate[:, None], -source[None, :])
    with pytest.raises(fom.PolarityError, match="source voltage sign"):
        fom.figures_of_merit(gate, source, current, width=1.0, length=1.0)


def test_swapped_current_sign_is_caught():
    gate, source, current = sweep(exponential_device)
    with pytest.raises(fom.PolarityError, match="never positive"):
        fom.figures_of_merit(gate, source, -current, width=1.0, length=1.0)


def test_reading_back_a_written_sweep(tmp_path):
    gate, source, current = sweep(exponential_device)
    path = tmp_path / fom.SWEEP_FILE
    write_sweep(path, gate, source, current)
    assert fom.read_sweep(path, gate, source) == pytest.approx(current, rel=1e-9)


# ngspice output faults

@pytest.mark.parametrize("fault, message", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("garbled", "garbled"),
    ("short", "points"),
    ("header", "columns"),
    ("grid", "sweep grid"),
])
def test_bad_ngspice_output_is_reported(tmp_path, fault, message):
    gate, source, current = sweep(exponential_device)
    path = tmp_path / fom.SWEEP_FILE
    if fault != "missing":
        write_sweep(path, gate, source, current)
        lines = path.read_text().splitlines()
        if fault == "empty":
            lines = []
        elif fault == "garbled":
            lines[40] = lines[40].replace("e", "#", 1)
        elif fault == "short":
            lines = lines[:-3]
        elif fault == "header":
            lines[0] = "v-sweep v(g) v(s) v(b) i(vsource)"
        elif fault == "grid":
            write_sweep(path, gate + 0.001, source, current)
            lines = path.read_text().splitlines()
        path.write_text("\n".join(lines))
    with pytest.raises(fom.SweepOutputError, match=message):
        fom.read_sweep(path, gate, source)


# kit checks

def test_unknown_device_writes_nothing(tmp_path, capsys):
    out = tmp_path / "fom"
    assert fom.main(["--device", "nokit", "--length", "1", "--out", str(out)]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_impossible_length_writes_nothing(tmp_path, capsys):
    out = tmp_path / "fom"
    assert fom.main(["--device", "nfet_01v8_lvt", "--length", "0.01", "--out", str(out)]) != 0
    error = capsys.readouterr().err
    assert "0.01" in error and "nfet_01v8_lvt" in error
    assert not out.exists()


@pytest.mark.parametrize("density", ["9.4n", "0", "-9.4e-9", "inf"])
def test_garbled_density_writes_nothing(tmp_path, capsys, density):
    out = tmp_path / "fom"
    with pytest.raises(SystemExit):
        fom.main(["--device", "nfet_01v8_lvt", "--length", "0.5", "--density", density, "--out", str(out)])
    assert "--density" in capsys.readouterr().err
    assert not out.exists()


def test_missing_pdk_root_is_reported(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "fom"
    assert fom.main(["--device", "nfet_01v8_lvt", "--length", "1", "--out", str(out)]) != 0
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not out.exists()


# kit sweep

def test_kit_sweep_of_lvt_detector(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("the kit sweep needs ngspice on PATH and PDK_ROOT set to the SKY130 installation")

    out = tmp_path / "fom"
    result = subprocess.run([sys.executable, "-m", "biowur.fom", "--device", "nfet_01v8_lvt", "--length", "1",
                             "--density", "9.4e-9", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "70%" in result.stdout
    share = re.search(r"at 9\.40 nA per square: .*\(d2ID/dVS2\)/ID \d+ 1/V\^2 \((\d+)%\)", result.stdout)
    assert share and 65 <= int(share.group(1)) <= 80

    stem = "nfet_01v8_lvt_l1_w1_tt"
    assert (out / f"{stem}.png").stat().st_size > 0
    with open(out / f"{stem}.csv") as table:
        rows = list(csv.reader(table))
    assert rows[0] == fom.TABLE_HEADER
    values = np.array(rows[1:], dtype=float)
    current, gm_over_id, gms_over_id, _, curvature_over_id, gate = values.T

    assert 25 < gm_over_id.max() < 35
    assert gms_over_id.max() < 1 / THERMAL_VOLTAGE * 1.02
    assert np.all(gms_over_id > gm_over_id)
    assert 30e-9 < np.interp(0.40, gate, current) < 50e-9
    assert np.all(np.diff(curvature_over_id[current > 1e-9]) < 1)
