"""The datasheet's measured runs: the benches of datasheet/datasheet.toml, the
sensitivity and power benches that they are held to, and the inversion-level
sweep at MN1's current, written to doc/datasheet_runs.rst and its plots.
``python3 -m biowur.datasheet_runs drift`` is the drift bench, which signoff
runs as a command at each corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from biowur import fom
from biowur.crossings import FIGURE_LINE, commit_name, parse_output, sim_command
from biowur.model.spice import ROOT, Setup, SimulationError, need, run_deck
from biowur.noise_blocks import GROUPS, PAIR_AIM_PCT, statements

CONFIG = "datasheet/datasheet.toml"
CORNER_FILE = Path("signoff/biowur.limits.toml")
DETECTOR_NETLIST = Path("build/xschem/detector.spice")
CORNERS = ["tt", "ss", "ff"]
PARALLEL = 2
FOM_OUT = Path("build/datasheet/fom")
FOM_DEVICE = ("nfet_01v8_lvt", 0.5, 5)
GENERATOR = "make datasheet-runs (biowur/datasheet_runs.py)"
NETLIST_KIND = ("the detector and the OTA from their extracted layout (capacitance only), "
                "every other block from its schematic with estimated wire loads")

# drift run: the deck, the mismatch seeds and the cases against the corner's
# own temperature and supply (None keeps the corner's value)
DRIFT_DECK = ROOT / "benches" / "drift.sp"
DRIFT_SEEDS = range(1, 21)
DRIFT_CASES = [("cold", 0.0, None), ("hot", 70.0, None), ("low", None, 1.62), ("high", None, 1.98)]
DRIFT_SPANS = [("temp", "cold", "hot"), ("supply", "low", "high")]
DRIFT_QUANTITIES = ["idle", "trip", "diff"]
DRIFT_FIGURES = (["samples"] + [f"{quantity}_own_mean_mv" for quantity in DRIFT_QUANTITIES]
                 + [f"{quantity}_{label}_{statistic}_mv"
                    for label in [case[0] for case in DRIFT_CASES] + [span[0] for span in DRIFT_SPANS]
                    for quantity in DRIFT_QUANTITIES for statistic in ("mean", "worst")]
                 + ["diff_worst_mv"])
# an operating point outside these is taken as a false one
DRIFT_SANE = {"vref_v": (0.35, 0.9), "det_offset_mv": (-50, 50), "idle_mv": (-50, 50), "trip_mv": (-20, 40)}
DRIFT_SETTLING_MV = 0.01

# longest first, so that the short runs fill the second slot
FIGURES = {
    "sens": ["noise_uv", "sens_dbm"],
    "drift": DRIFT_FIGURES,
    "match_ac": ["gain_2g45", "gain_db_2g45", "s11_db_2g45", "input_pct", "coil_loss_pct",
                 "coil_loss_db", "det_pct", "det_db", "peak_ghz", "peak_gain_db"],
    "noise_breakdown": ["total_uv", "wide_uv", "blocks_uv",
                        "density_100hz_nv", "density_1khz_nv", "density_10khz_nv", "density_50khz_nv"]
                       + [f"{stem}_{unit}" for stem in ["pair", "rd", "load", "ota", "bias", "biquad",
                                                        "cmp", "match"] + [group[0] for group in GROUPS]
                          for unit in ("uv", "pct")],
    "baseband_response": ["det_peak_db", "det_fl_khz", "det_fh_khz", "bq_peak_db", "bq_fl_khz", "bq_fh_khz"],
    "supply_rejection": ["peak_in_band_db", "bq_100hz_db", "bq_1khz_db", "bq_10khz_db", "bq_90khz_db",
                         "bq_1mhz_db", "vref_in_band_db"],
    "block_power": ["total_na", "sum_na", "total_uw", "mn1_na"]
                   + [f"{stem}_{unit}" for stem in ["ref", "bias", "det", "ota", "bq", "cmp"]
                      for unit in ("na", "uw")],
    "power": ["power_uw", "supply_na"],
}

# signoff's line shows 30 figures at most, so these benches' figures are
# read in full from the logs of the run
LOGS = {"drift": ["command.log"], "noise_breakdown": ["run.log", "post.log"]}
MORE = re.compile(r"\s+and \d+ more$")

CURVES = {
    "match_ac": ("match_gain.txt", ["frequency", "gain_db"]),
    "baseband_response": ("baseband_response.txt", ["frequency", "det_db", "bq_db"]),
    "supply_rejection": ("supply_rejection.txt", ["frequency", "bq_db"]),
}

# band of the noise figures and of the supply's in-band peak (Hz)
BAND = (1e3, 90e3)

# agreement asked of the breakdowns, as a fraction
NOISE_AGREEMENT = 0.01
POWER_AGREEMENT = 0.03
SUPPLY_AGREEMENT_DB = 0.01


class RunError(Exception):
    pass


def out_folder(bench, corner):
    return Path(f"build/signoff/datasheet.{bench}.{corner}")


def run_folder(bench, corner):
    return out_folder(bench, corner) / "spec" / bench / corner


def log_figures(paths):
    """Every name = number line of the logs; a name printed twice with two values is an error."""
    printed = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, value = match.groups()
            if printed.get(name, value) != value:
                raise ValueError(f"{path} prints {name} twice, as {printed[name]} and {value}")
            printed[name] = value
    return printed


def bench_figures(text, bench, names, logs=()):
    """The named figures of one run as numbers; any other line of the bench
    that is not name=value, or a named figure missing, is an error. Figures
    in the logs, at full precision, stand in for those on signoff's line."""
    lines = [MORE.sub("", line) if line.startswith(bench + " ") else line for line in text.splitlines()]
    figures, _ = parse_output("\n".join(lines), bench)
    printed = dict(figures)
    printed.update(log_figures(logs))
    values = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"{bench} printed no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise ValueError(f"{bench} figure {name} = {printed[name]!r} is not one number") from None
        if not math.isfinite(value):
            raise ValueError(f"{bench} figure {name} = {printed[name]} is not finite")
        values[name] = value
    return values


def read_curve(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != columns:
        raise RunError(f"{path} does not start with the columns {', '.join(columns)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise RunError(f"{path} is garbled ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise RunError(f"{path} is garbled (ragged, short or non-finite)")
    return data


def check_netlists(bench, corner):
    """Each run must have simulated the drawn detector and OTA extracted."""
    path = run_folder(bench, corner) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    text = path.read_text(errors="replace")
    for cell in ("detector", "ota"):
        if f"* {cell}, extracted by Magic" not in text:
            raise RunError(f"{bench} at {corner} did not simulate the extracted {cell} ({path})")


def run_bench(bench, corner):
    command = sim_command(bench, corner, [], config=CONFIG, out=out_folder(bench, corner))
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    try:
        logs = [run_folder(bench, corner) / name for name in LOGS.get(bench, [])]
        values = bench_figures(text, bench, FIGURES[bench], logs)
        check_netlists(bench, corner)
        curve = None
        if bench in CURVES:
            name, columns = CURVES[bench]
            curve = read_curve(run_folder(bench, corner) / name, columns)
    except (ValueError, RunError) as problem:
        raise RunError(f"{' '.join(command)}: {problem}; exit code {result.returncode}") from None
    print(bench, corner, "ran", flush=True)
    return values, curve


def cell_netlists(path):
    """Each subcircuit of a run's cells.spice as its statements, comments left out."""
    cells, name = {}, None
    for statement in statements(Path(path).read_text(errors="replace")):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            name = statement.split()[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name].append(statement)
    return {name: "\n".join(lines) for name, lines in cells.items()}


def netlist_check(cases):
    """Every run must have simulated the same netlist of each cell. Other
    work can rebuild the netlists or the layout in build/ while this runs."""
    seen = {}
    for bench, corner in cases:
        for cell, text in cell_netlists(run_folder(bench, corner) / "cells.spice").items():
            seen.setdefault(cell, {}).setdefault(text, []).append(f"{bench} at {corner}")
    return [f"the netlist of {cell} differs between runs: " + "; ".join(", ".join(runs) for runs in texts.values())
            for cell, texts in seen.items() if len(texts) > 1]


def run_all():
    cases = [(bench, corner) for bench in FIGURES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {case: pool.submit(run_bench, *case) for case in cases}
    results, failures = {}, []
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except RunError as problem:
            failures.append(str(problem))
    return results, failures


# drift of the idle level against the trip (command bench)

def case_header(setup, seed, label, temperature, supply):
    """The corner's header with mismatch on at seed, at the case's temperature and supply."""
    text = setup.mismatch_header(seed).read_text()
    for pattern, value in ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}"),
                           (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={supply:g}")):
        text, count = re.subn(pattern, value, text, flags=re.M | re.I)
        if count != 1:
            raise SimulationError(f"{setup.header} has {count} lines matching {pattern!r}, not one")
    path = setup.folder / f"header_seed{seed}_{label}.spice"
    path.write_text(text)
    return path


def drift_deck():
    """benches/drift.sp with its includes made absolute, since it runs from the run folder."""
    text = DRIFT_DECK.read_text()
    def absolute(match):
        return match.group(1) + str((DRIFT_DECK.parent / match.group(2)).resolve())

    return re.sub(r"^(\.include\s+)(\S+)", absolute, text, flags=re.M | re.I)


def drift_case(setup, deck, seed, label, temperature, supply):
    name = f"drift_seed{seed}_{label}"
    figures = run_deck(setup, name, deck, header=case_header(setup, seed, label, temperature, supply))
    idle, settling, trip, vref, offset, wake, vdd = need(
        figures, ["idle_mv", "idle_settling_mv", "trip_mv", "vref_v", "det_offset_mv", "wake_start_v", "vdd_v"],
        name)
    log = (setup.folder / f"{name}.log").read_text(errors="replace")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if temperatures != {temperature}:
        raise SimulationError(f"{name} ran at {sorted(temperatures)} C, not {temperature:g} C")
    if abs(vdd - supply) > 1e-6:
        raise SimulationError(f"{name} ran at VDD {vdd} V, not {supply:g} V")
    if wake > 0.1 * supply:
        raise SimulationError(f"{name}: WAKE is at {wake:.3f} V before the ramp reaches the trip")
    if abs(settling) > DRIFT_SETTLING_MV:
        raise SimulationError(f"{name}: BQ_OUT moves {settling:.3f} mV before the ramp, "
                              "so the operating point has not settled")
    for figure, value in (("vref_v", vref), ("det_offset_mv", offset), ("idle_mv", idle), ("trip_mv", trip)):
        low, high = DRIFT_SANE[figure]
        if not low <= value <= high:
            raise SimulationError(f"{name}: {figure} = {value:.4g} lies outside {low:g} to {high:g}, "
                                  "a false operating point or a trip off the ramp")
    return {"idle": idle, "trip": trip, "diff": idle - trip}


def worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


def drift_figures(own, cases):
    """own: {quantity: array over samples}; cases: {label: same}. Drift is each
    sample's change from its own value at the corner's condition."""
    figures = {"samples": len(own["diff"])}
    for quantity in DRIFT_QUANTITIES:
        figures[f"{quantity}_own_mean_mv"] = float(np.mean(own[quantity]))
    for label, values in cases.items():
        for quantity in DRIFT_QUANTITIES:
            change = values[quantity] - own[quantity]
            figures[f"{quantity}_{label}_mean_mv"] = float(np.mean(change))
            figures[f"{quantity}_{label}_worst_mv"] = worst(change)
    for span, first, second in DRIFT_SPANS:
        for quantity in DRIFT_QUANTITIES:
            change = cases[second][quantity] - cases[first][quantity]
            figures[f"{quantity}_{span}_mean_mv"] = float(np.mean(change))
            figures[f"{quantity}_{span}_worst_mv"] = worst(change)
    changes = np.concatenate([values["diff"] - own["diff"] for values in cases.values()])
    figures["diff_worst_mv"] = worst(changes)
    return figures


def drift_run(setup):
    deck = drift_deck()
    own_condition = (float(os.environ["SIGNOFF_TEMP"]), setup.vdd)
    own = {quantity: [] for quantity in DRIFT_QUANTITIES}
    cases = {label: {quantity: [] for quantity in DRIFT_QUANTITIES} for label, _, _ in DRIFT_CASES}
    for seed in DRIFT_SEEDS:
        own_values = drift_case(setup, deck, seed, "own", *own_condition)
        for quantity in DRIFT_QUANTITIES:
            own[quantity].append(own_values[quantity])

        # a case at the corner's own condition (0 C at ss, 70 C at ff) is the own run
        for label, temperature, supply in DRIFT_CASES:
            condition = (own_condition[0] if temperature is None else temperature,
                         own_condition[1] if supply is None else supply)
            values = own_values if condition == own_condition else drift_case(setup, deck, seed, label, *condition)
            for quantity in DRIFT_QUANTITIES:
                cases[label][quantity].append(values[quantity])
    own = {quantity: np.array(values) for quantity, values in own.items()}
    cases = {label: {quantity: np.array(values) for quantity, values in case.items()}
             for label, case in cases.items()}
    return drift_figures(own, cases)


def drift_main():
    try:
        if not os.environ.get("SIGNOFF_TEMP"):
            raise SimulationError("not run by signoff: SIGNOFF_TEMP unset")
        figures = drift_run(Setup.from_environment())
    except (SimulationError, OSError) as problem:
        print(f"drift: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"drift: figure {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


# cross-checks

def agreement(value, reference):
    return abs(value - reference) / abs(reference)


def cross_checks(results):
    failures = []
    for corner in CORNERS:
        noise = results[("noise_breakdown", corner)][0]
        sens = results[("sens", corner)][0]
        blocks = results[("block_power", corner)][0]
        power = results[("power", corner)][0]
        if agreement(noise["blocks_uv"], noise["total_uv"]) > NOISE_AGREEMENT:
            failures.append(f"noise_breakdown at {corner}: the blocks add up to {noise['blocks_uv']} uV "
                            f"against the total of {noise['total_uv']} uV")
        if agreement(noise["total_uv"], sens["noise_uv"]) > NOISE_AGREEMENT:
            failures.append(f"noise_breakdown at {corner}: {noise['total_uv']} uV against the sens bench's "
                            f"{sens['noise_uv']} uV")
        if agreement(blocks["sum_na"], blocks["total_na"]) > POWER_AGREEMENT:
            failures.append(f"block_power at {corner}: the blocks add up to {blocks['sum_na']} nA "
                            f"against the supply's {blocks['total_na']} nA")
        supply = results[("supply_rejection", corner)]
        try:
            peak, _ = supply_peak(supply[1])
        except RunError as problem:
            failures.append(f"supply_rejection at {corner}: {problem}")
        else:
            if abs(peak - supply[0]["peak_in_band_db"]) > SUPPLY_AGREEMENT_DB:
                failures.append(f"supply_rejection at {corner}: the curve peaks at {peak:.2f} dB in the band "
                                f"against the printed {supply[0]['peak_in_band_db']:.2f} dB")
        if agreement(blocks["total_uw"], power["power_uw"]) > POWER_AGREEMENT:
            failures.append(f"block_power at {corner}: {blocks['total_uw']} uW against the power bench's "
                            f"{power['power_uw']} uW")
    return failures


# inversion level

def mn1_squares(path=DETECTOR_NETLIST):
    if not path.is_file():
        raise RunError(f"{path} is missing (make netlists)")
    for statement in fom.statements(path.read_text()):
        words = statement.split()
        if words[0].upper() == "XMN1":
            sizes = dict(re.findall(r"\b([WL])=([0-9.]+)\b", statement))
            if {"W", "L"} <= sizes.keys():
                return float(sizes["W"]) / float(sizes["L"])
    raise RunError(f"no XMN1 with W and L in {path}")


def fom_options(corner, temperature, density):
    device, length, width = FOM_DEVICE
    make = f"DEV={device} L={length:g} W={width:g}"
    if corner != "tt":
        make += f" CORNER={corner} TEMP={temperature:g}"
    make += f" DENSITY={density:.3g}"
    argv = ["--device", device, "--length", f"{length:g}", "--width", f"{width:g}", "--corner", corner,
            "--temperature", f"{temperature:g}", "--density", f"{density:.3g}", "--out", str(FOM_OUT)]
    return make, argv


def read_fom_table(corner):
    device, length, width = FOM_DEVICE
    path = FOM_OUT / f"{device}_l{length:g}_w{width:g}_{corner}.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    header = path.read_text().splitlines()[0]
    if header != ",".join(fom.TABLE_HEADER):
        raise RunError(f"{path} has the columns {header}")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    current, gm, gms, density, curvature, gate = data.T
    return fom.Figures(gate, current, gm, gms, density, curvature)


def inversion(corners, results):
    squares = mn1_squares()
    rows = []
    for corner in CORNERS:
        temperature = corners[corner]["temp"]
        current = results[("block_power", corner)][0]["mn1_na"] * 1e-9
        density = current / squares
        make, argv = fom_options(corner, temperature, density)
        if fom.main(argv) != 0:
            raise RunError(f"make fom {make} failed")
        figures = read_fom_table(corner)
        gm, _, curvature = fom.values_at_density(figures, float(f"{density:.3g}"))
        gm_plateau, _, curvature_plateau = fom.plateaus(figures)
        rows.append({"corner": corner, "temperature": temperature, "make": make, "current": current,
                     "density": density, "gm": gm, "gm_plateau": gm_plateau, "curvature": curvature,
                     "curvature_plateau": curvature_plateau, "figures": figures})
    return squares, rows


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def plot_match(results, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        data = results[("match_ac", corner)][1]
        axis.plot(data[:, 0] / 1e9, data[:, 1], color=COLOURS[corner], label=corner)
    axis.axvline(2.45, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain to SRC (dB)")
    axis.set_title("gain from the matched 50 ohm amplitude to SRC")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_baseband(results, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        data = results[("baseband_response", corner)][1]
        axis.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=f"DET_OUT {corner}")
        axis.semilogx(data[:, 0], data[:, 2], color=COLOURS[corner], linestyle="--", label=f"BQ_OUT {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from the coil return (dB)")
    axis.set_ylim(bottom=-20)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=2, fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_supply(results, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        data = results[("supply_rejection", corner)][1]
        axis.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner)
    axis.axvspan(*BAND, color="grey", alpha=0.12, label="1 to 90 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from VDD to BQ_OUT (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_inversion(rows, path):
    plt = pyplot()
    figure, (slope_axis, curvature_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6))
    for row in rows:
        figures = row["figures"]
        label = f"{row['corner']}, {row['temperature']:g} C"
        colour = COLOURS[row["corner"]]
        slope_axis.semilogx(figures.current_per_square, figures.gm_over_id, color=colour, label=label)
        slope_axis.plot(row["density"], row["gm"], "o", color=colour)
        curvature_axis.semilogx(figures.current_per_square, figures.curvature_over_id, color=colour)
        curvature_axis.plot(row["density"], row["curvature"], "o", color=colour)
    device, length, width = FOM_DEVICE
    slope_axis.set_title(f"{device} W={width:g} L={length:g}, |VDS| {fom.DRAIN_VOLTAGE:g} V; dots at MN1")
    slope_axis.set_ylabel("gm/ID (1/V)")
    slope_axis.legend()
    curvature_axis.set_ylabel("(d2ID/dVS2)/ID (1/V^2)")
    curvature_axis.set_xlabel("ID/(W/L) (A)")
    for axis in (slope_axis, curvature_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# document

def paragraph(text):
    """Wrapped text whose inline literals stay on one line."""
    text = re.sub(r"``[^`]+``", lambda literal: literal.group(0).replace(" ", "\0"), " ".join(text.split()))
    return [line.replace("\0", " ") for line in textwrap.wrap(text, width=76)] + [""]


def value_row(label, values, digits):
    return [f"   * - {label}"] + [f"     - {value:.{digits}f}" for value in values]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header[0]}"]
    lines += [f"     - {title}" for title in header[1:]]
    for row in rows:
        lines += row
    return lines + [""]


def per_corner(results, bench, name):
    return [results[(bench, corner)][0][name] for corner in CORNERS]


def corner_table(corners):
    return table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], [
        [f"   * - {name}", f"     - {corner['process']}", f"     - {corner['vdd']:g}",
         f"     - {corner['temp']:g}", f"     - {corner.get('res', 'typical')}"]
        for name, corner in corners.items()])


def heading(title):
    return [title, "-" * len(title), ""]


def match_section(results):
    rows = [
        value_row("Gain to SRC at 2.45 GHz (dB)", per_corner(results, "match_ac", "gain_db_2g45"), 2),
        value_row("Gain to SRC at 2.45 GHz (ratio)", per_corner(results, "match_ac", "gain_2g45"), 2),
        value_row("\\|S11\\| at 2.45 GHz (dB)", per_corner(results, "match_ac", "s11_db_2g45"), 1),
        value_row("Power into RFIN (% of available)", per_corner(results, "match_ac", "input_pct"), 1),
        value_row("Lost in the coil's loss resistance (%)", per_corner(results, "match_ac", "coil_loss_pct"), 1),
        value_row("Lost in the coil's loss resistance (dB)", per_corner(results, "match_ac", "coil_loss_db"), 2),
        value_row("Reaching the detector (%)", per_corner(results, "match_ac", "det_pct"), 2),
        value_row("Reaching the detector (dB)", per_corner(results, "match_ac", "det_db"), 1),
        value_row("Frequency of peak gain (GHz)", per_corner(results, "match_ac", "peak_ghz"), 3),
        value_row("Peak gain (dB)", per_corner(results, "match_ac", "peak_gain_db"), 2),
    ]
    return heading("Input match") + paragraph("""
        The ``match_ac`` bench (benches/match_ac.sp) drives the whole front end
        as the RF benches do, through 50 ohm and the 200 fF pad on RFIN, in an
        AC run from 1 to 4 GHz in 1 MHz steps. The gain is taken from the
        matched amplitude, half the source's open-circuit voltage, to SRC. The
        coil is modelled as 16 nH in series with its loss resistance (Q 5 at
        2.45 GHz, xschem/lmatch.sch), and the power in that resistance is given
        as a share of the available power. The pad and Cs are lossless in the
        models, so the power into RFIN that the coil does not take reaches the
        detector.
    """) + table(["Figure"] + CORNERS, rows) + [
        ".. image:: match_gain.png",
        "   :alt: gain from the matched amplitude to SRC against frequency at tt, ss and ff",
        "",
    ]


NOISE_ROWS = [
    ("pair", "Detector transistors (MN1, MN2)"),
    ("rd", "Rd"),
    ("load", "Detector load, clamp and filters"),
    ("ota", "OTA"),
    ("bias", "Bias block"),
    ("biquad", "Biquad"),
    ("cmp", "Comparator input"),
    ("match", "Source resistance and coil loss"),
]


def noise_section(results):
    rows = []
    for stem, label in NOISE_ROWS:
        row = [f"   * - {label}"]
        for corner in CORNERS:
            figures = results[("noise_breakdown", corner)][0]
            row += [f"     - {figures[stem + '_uv']:.1f}", f"     - {figures[stem + '_pct']:.2f}"]
        rows.append(row)
    totals = [
        ("Blocks together", "blocks_uv", "noise_breakdown"),
        ("ngspice total", "total_uv", "noise_breakdown"),
        ("Sensitivity bench (``sens``, noise_uv)", "noise_uv", "sens"),
    ]
    for label, name, bench in totals:
        row = [f"   * - {label}"]
        for corner in CORNERS:
            row += [f"     - {results[(bench, corner)][0][name]:.1f}", "     -"]
        rows.append(row)
    header = ["Block"]
    for corner in CORNERS:
        header += [f"{corner} (uV rms)", f"{corner} (% of power)"]
    spots = [
        value_row("1 Hz to 90 kHz, integrated (uV rms)", per_corner(results, "noise_breakdown", "wide_uv"), 0),
        value_row("Density at 100 Hz (nV/sqrt(Hz))", per_corner(results, "noise_breakdown", "density_100hz_nv"), 0),
        value_row("Density at 1 kHz (nV/sqrt(Hz))", per_corner(results, "noise_breakdown", "density_1khz_nv"), 0),
        value_row("Density at 10 kHz (nV/sqrt(Hz))", per_corner(results, "noise_breakdown", "density_10khz_nv"), 0),
        value_row("Density at 50 kHz (nV/sqrt(Hz))", per_corner(results, "noise_breakdown", "density_50khz_nv"), 0),
    ]
    return heading("Noise at BQ_OUT") + paragraph("""
        These figures are an estimate from ``.noise``. The ``noise_breakdown``
        bench (benches/noise_breakdown.sp) shares the sensitivity bench's setup
        (benches/sens_setup.inc) and runs its noise analysis at BQ_OUT with no
        carrier, integrated from 1 to 90 kHz, with every device's integrated
        contribution. Its post script (biowur/noise_blocks.py) assigns each
        device to a block by its instance path. Within the detector, whose
        extracted devices are numbered, it goes by connectivity: the
        transistors on SRC and on MN1's drain are MN1 and MN2, the resistor
        chain on DET_OUT is Rd, and every other detector device (the PMOS load
        with its mirror diodes and gate filter, the clamp, the boost and the
        cascode gate filter) counts as the load. A block's rms is the root sum of its devices'
        powers, and its share is of the sum over all blocks. The last three
        rows hold that sum to ngspice's total and to the noise figure of the
        sensitivity bench at the same corner.
    """) + table(header, rows) + paragraph("""
        The same output from 1 Hz, in a second noise run of the same bench:
    """) + table(["Figure"] + CORNERS, spots) + group_section(results)


def group_section(results):
    rows = []
    for stem, label, _ in GROUPS:
        row = [f"   * - {label}"]
        for corner in CORNERS:
            figures = results[("noise_breakdown", corner)][0]
            row += [f"     - {figures[stem + '_uv']:.1f}", f"     - {figures[stem + '_pct']:.2f}"]
        rows.append(row)
    row = [f"   * - MN1 and MN2 (aim: {PAIR_AIM_PCT:g} % or more)"]
    for corner in CORNERS:
        figures = results[("noise_breakdown", corner)][0]
        row += [f"     - {figures['pair_uv']:.1f}", f"     - {figures['pair_pct']:.2f}"]
    rows.append(row)
    header = ["Device group"]
    for corner in CORNERS:
        header += [f"{corner} (uV rms)", f"{corner} (% of power)"]
    shares = [f"{results[('noise_breakdown', corner)][0]['pair_pct']:.1f}" for corner in CORNERS]
    shares = f"{', '.join(shares[:-1])} and {shares[-1]} %"
    return paragraph(f"""
        Three device groups inside the blocks above are given on their own,
        with shares of the same sum. A mirror group is every NMOS of the gm
        cell (the cell's input pair and tail are PMOS) with any resistor in
        series with their sources, found by instance path inside the cell's
        subcircuit in the simulated netlist. MP1 is every PMOS finger on
        the source of the PMOS cascode on DET_OUT, found by connectivity in
        the extracted detector, with its own source on VDD directly or
        through resistors, which count in the load and not in MP1. A noise
        device whose instance is not in the netlist stops the run. MN1 and
        MN2 make
        {shares} of the power at tt, ss and ff, against the
        {PAIR_AIM_PCT:g} % aimed at.
    """) + table(header, rows)


def baseband_section(results):
    rows = [
        value_row("DET_OUT lower edge (kHz)", per_corner(results, "baseband_response", "det_fl_khz"), 2),
        value_row("DET_OUT upper edge (kHz)", per_corner(results, "baseband_response", "det_fh_khz"), 0),
        value_row("DET_OUT peak gain (dB)", per_corner(results, "baseband_response", "det_peak_db"), 1),
        value_row("BQ_OUT lower edge (kHz)", per_corner(results, "baseband_response", "bq_fl_khz"), 2),
        value_row("BQ_OUT upper edge (kHz)", per_corner(results, "baseband_response", "bq_fh_khz"), 0),
        value_row("BQ_OUT peak gain (dB)", per_corner(results, "baseband_response", "bq_peak_db"), 1),
    ]
    return heading("Baseband response") + paragraph("""
        The ``baseband_response`` bench (benches/baseband_response.sp) drives a
        source in series with the coil return, as ``detector_ac`` does, and
        reads DET_OUT and BQ_OUT from 10 Hz to 10 MHz. The gains are from the
        source's voltage, and the edges are where the gain falls 3 dB below
        its peak.
    """) + table(["Figure"] + CORNERS, rows) + [
        ".. image:: baseband_response.png",
        "   :alt: DET_OUT and BQ_OUT gain against frequency at tt, ss and ff",
        "",
    ]


DRIFT_LABELS = {"cold": "0 C", "hot": "70 C", "low": "1.62 V", "high": "1.98 V",
                "temp": "0 to 70 C", "supply": "1.62 to 1.98 V"}
QUANTITY_LABELS = {"idle": "idle level", "trip": "rising trip", "diff": "idle level minus trip"}


def pair_cell(figures, stem):
    return f"     - {figures[stem + '_mean_mv']:+.2f}, {figures[stem + '_worst_mv']:+.2f}"


def drift_section(results):
    def own_row(label, name):
        return [f"   * - {label}"] + [f"     - {results[('drift', corner)][0][name]:+.2f}" for corner in CORNERS]

    rows = [
        ["   * - Samples"] + [f"     - {results[('drift', corner)][0]['samples']:.0f}" for corner in CORNERS],
        own_row("Idle level, BQ_OUT - VREF, mean (mV)", "idle_own_mean_mv"),
        own_row("Rising trip, trip - VTHR, mean (mV)", "trip_own_mean_mv"),
        own_row("Idle level minus trip, mean (mV)", "diff_own_mean_mv"),
    ]
    for label in [case[0] for case in DRIFT_CASES]:
        for quantity in DRIFT_QUANTITIES:
            rows.append([f"   * - At {DRIFT_LABELS[label]}: {QUANTITY_LABELS[quantity]} (mV)"]
                        + [pair_cell(results[("drift", corner)][0], f"{quantity}_{label}") for corner in CORNERS])
    for span, _, _ in DRIFT_SPANS:
        for quantity in DRIFT_QUANTITIES:
            rows.append([f"   * - From {DRIFT_LABELS[span]}: {QUANTITY_LABELS[quantity]} (mV)"]
                        + [pair_cell(results[("drift", corner)][0], f"{quantity}_{span}") for corner in CORNERS])
    rows.append(own_row("Largest change of the difference, any case (mV)", "diff_worst_mv"))
    seeds = f"{DRIFT_SEEDS.start} to {DRIFT_SEEDS.stop - 1}"
    return heading("Drift of the idle level against the trip") + paragraph(f"""
        The ``drift`` bench (benches/drift.sp, run by this script as a
        command bench) holds the front end idle with no carrier (bias
        block, detector with its OTA, and biquad) and reads BQ_OUT's level
        against VREF from the operating point. The comparator, on the same
        bias block and ladder, sees its own input held 60 mV below VTHR
        and then ramped at 5 uV/us from 20 mV below VTHR to 40 mV above
        it, and its static rising trip is read against VTHR. Each of the mismatch seeds {seeds} runs at the
        corner's own temperature and supply and at 0 C, 70 C, 1.62 V and
        1.98 V, the other quantity held at the corner's value. The
        figure that a calibrated code must hold is the change of the
        difference, idle level minus trip, from its value in the same
        sample at the corner's own condition. Each cell of a change gives
        the mean over the samples and then the worst sample, with its sign.
        At ss the corner's own condition is 0 C and 1.62 V, and at ff 70 C
        and 1.98 V, so those changes are zero.
    """) + table(["Figure"] + CORNERS, rows)


def supply_peak(curve):
    """Largest gain in the band and its frequency, from the curve."""
    inside = (curve[:, 0] >= BAND[0]) & (curve[:, 0] <= BAND[1])
    if inside.sum() < 2:
        raise RunError("the supply rejection curve has no points in the band")
    index = np.argmax(curve[inside, 1])
    return float(curve[inside, 1][index]), float(curve[inside, 0][index])


def ripple_mv(results, corner):
    """Supply ripple, mV rms of a sine at the in-band peak, that makes BQ_OUT's in-band noise."""
    peak = results[("supply_rejection", corner)][0]["peak_in_band_db"]
    return results[("sens", corner)][0]["noise_uv"] * 1e-3 / 10 ** (peak / 20)


def supply_section(results):
    peaks = [supply_peak(results[("supply_rejection", corner)][1]) for corner in CORNERS]
    ripples = [ripple_mv(results, corner) for corner in CORNERS]
    rows = [
        value_row("Peak, 1 to 90 kHz (dB)", per_corner(results, "supply_rejection", "peak_in_band_db"), 1),
        value_row("Frequency of that peak (kHz)", [frequency / 1e3 for _, frequency in peaks], 1),
        value_row("At 100 Hz (dB)", per_corner(results, "supply_rejection", "bq_100hz_db"), 1),
        value_row("At 1 kHz (dB)", per_corner(results, "supply_rejection", "bq_1khz_db"), 1),
        value_row("At 10 kHz (dB)", per_corner(results, "supply_rejection", "bq_10khz_db"), 1),
        value_row("At 90 kHz (dB)", per_corner(results, "supply_rejection", "bq_90khz_db"), 1),
        value_row("At 1 MHz (dB)", per_corner(results, "supply_rejection", "bq_1mhz_db"), 1),
        value_row("VREF over VDD, peak in 1 to 90 kHz (dB)",
                  per_corner(results, "supply_rejection", "vref_in_band_db"), 1),
        value_row("BQ_OUT noise, 1 to 90 kHz (``sens``, uV rms)", per_corner(results, "sens", "noise_uv"), 0),
        value_row("Supply ripple that equals it (mV rms)", ripples, 1),
        value_row("The same as a peak amplitude (mV)", [ripple * math.sqrt(2) for ripple in ripples], 1),
    ]
    return heading("Supply rejection") + paragraph("""
        The ``supply_rejection`` bench (benches/supply_rejection.sp) builds
        the whole front end as the supply step bench does, idle with 50 ohm
        and the pad on RFIN and the TRIM pins following VDD, and puts 1 V of
        AC on VDD from 10 Hz to 1 MHz, 40 points a decade. The gains are
        from VDD to BQ_OUT. The ripple that equals the noise is a sine on
        VDD at the frequency of the peak in the band, whose rms at BQ_OUT
        equals the sensitivity bench's noise from 1 to 90 kHz at the same
        corner. At any other frequency of the band a larger ripple is needed
        to reach the noise.
    """) + table(["Figure"] + CORNERS, rows) + [
        ".. image:: supply_rejection.png",
        "   :alt: gain from VDD to BQ_OUT against frequency at tt, ss and ff",
        "",
    ]


POWER_ROWS = [
    ("ref", "Reference current (IREF)"),
    ("bias", "Bias block"),
    ("det", "Detector with its load"),
    ("ota", "OTA"),
    ("bq", "Biquad"),
    ("cmp", "Comparator"),
]


def power_section(results):
    rows = []
    for stem, label in POWER_ROWS:
        row = [f"   * - {label}"]
        for corner in CORNERS:
            figures = results[("block_power", corner)][0]
            row += [f"     - {figures[stem + '_na']:.1f}", f"     - {figures[stem + '_uw']:.3f}"]
        rows.append(row)
    total = ["   * - Total"]
    bench = ["   * - Power bench (``power``, supply_na and power_uw)"]
    for corner in CORNERS:
        figures = results[("block_power", corner)][0]
        power = results[("power", corner)][0]
        total += [f"     - {figures['total_na']:.1f}", f"     - {figures['total_uw']:.3f}"]
        bench += [f"     - {power['supply_na']:.1f}", f"     - {power['power_uw']:.3f}"]
    rows += [total, bench]
    header = ["Block"]
    for corner in CORNERS:
        header += [f"{corner} (nA)", f"{corner} (uW)"]
    return heading("Supply current by block") + paragraph("""
        The ``block_power`` bench (benches/block_power.sp) connects the blocks
        as the front end does, with each block's VDD pin on its own 0 V
        ammeter, and averages the currents from 0.8 to 1 ms of an idle
        transient with no carrier, as the power bench does. A current that a
        block draws from VDD counts with that block, including the mirrored
        currents that the bias block sinks from the detector, the biquad and
        the comparator. The reference current from the source at
        IREF is listed alone.
    """) + table(header, rows)


def inversion_section(squares, rows):
    header = ["Corner", "``make fom`` options", "MN1 ID (nA)", "ID/(W/L) (nA)", "gm/ID (1/V)",
              "Plateau (1/V)", "Share", "(d2ID/dVS2)/ID (1/V^2)", "Plateau (1/V^2)", "Share"]
    body = []
    for row in rows:
        body.append([
            f"   * - {row['corner']}, {row['temperature']:g} C",
            f"     - ``{row['make']}``",
            f"     - {row['current'] * 1e9:.1f}",
            f"     - {row['density'] * 1e9:.2f}",
            f"     - {row['gm']:.1f}",
            f"     - {row['gm_plateau']:.1f}",
            f"     - {100 * row['gm'] / row['gm_plateau']:.0f} %",
            f"     - {row['curvature']:.0f}",
            f"     - {row['curvature_plateau']:.0f}",
            f"     - {100 * row['curvature'] / row['curvature_plateau']:.0f} %",
        ])
    return heading("Inversion level of MN1") + paragraph(f"""
        MN1's current is the idle current in the coil return of
        ``block_power`` at each corner, and MN1 has {squares:g} squares. The
        figures of merit at that current per square come from ``make fom``
        with the options given, a schematic-level sweep of one 5 um finger of
        nfet_01v8_lvt on the kit's models at VDS {fom.DRAIN_VOLTAGE:g} V and
        the corner's temperature. A plateau is the largest value over the
        sweep, the weak-inversion limit, and the share is the value at MN1's
        density as a fraction of it.
    """) + table(header, body) + [
        ".. image:: detector_inversion.png",
        "   :alt: gm/ID and (d2ID/dVS2)/ID of nfet_01v8_lvt against current per square, MN1 marked",
        "",
    ]


def document(commit, corners, results, squares, rows):
    lines = [
        f".. Generated by {GENERATOR} on commit {commit}; do not edit.",
        f".. Netlists: {NETLIST_KIND}.",
        "",
        "Datasheet runs",
        "==============",
        "",
    ] + paragraph(f"""
        Every figure on this page was written by ``make datasheet-runs`` on
        commit {commit}. For each bench and each sign-off corner it runs
        ``signoff sim datasheet/datasheet.toml BENCH --corner C``. The
        configuration adds the datasheet's benches to the sign-off
        configuration, so the netlists are those of sign-off: {NETLIST_KIND},
        on the kit's models. No figure comes from the Python model. The
        sensitivity and power benches of sign-off run beside them as
        references.
    """) + corner_table(corners) + match_section(results) + noise_section(results) \
        + baseband_section(results) + supply_section(results) + drift_section(results) \
        + power_section(results) + inversion_section(squares, rows)
    return "\n".join(lines).rstrip() + "\n"


def read_corners(path=CORNER_FILE):
    corners = {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RunError(f"{path} has no corner {', '.join(missing)}")
    return {name: corners[name] for name in CORNERS}


def commit_label():
    """The commit, and a warning in the record when the tree differs from it."""
    commit = commit_name()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    return f"{commit} (with uncommitted changes)" if changed else commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.datasheet_runs")
    parser.add_argument("part", nargs="?", choices=["all", "drift"], default="all",
                        help="drift: the drift bench alone, as signoff's command")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    if args.part == "drift":
        return drift_main()
    try:
        corners = read_corners()
        commit = commit_label()
        results, failures = run_all()
        if not failures:
            failures = netlist_check(results) + cross_checks(results)
        if failures:
            raise RunError("\n".join(failures))
        squares, rows = inversion(corners, results)
        text = document(commit, corners, results, squares, rows)
    except (RunError, fom.FomError) as problem:
        print(f"datasheet_runs: failed, nothing written:\n{problem}", file=sys.stderr)
        return 1
    plot_match(results, args.out / "match_gain.png")
    plot_baseband(results, args.out / "baseband_response.png")
    plot_supply(results, args.out / "supply_rejection.png")
    plot_inversion(rows, args.out / "detector_inversion.png")
    (args.out / "datasheet_runs.rst").write_text(text)
    print(f"wrote {args.out / 'datasheet_runs.rst'} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
