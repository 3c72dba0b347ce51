"""The datasheet's measured runs: the benches of datasheet/datasheet.toml, the
sensitivity and power benches that they are held to, and the inversion-level
sweep at MN1's current, written to doc/datasheet_runs.rst and its plots."""

import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from biowur import fom
from biowur.crossings import commit_name, parse_output, sim_command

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

# longest first, so that the short runs fill the second slot
FIGURES = {
    "sens": ["noise_uv", "sens_dbm"],
    "match_ac": ["gain_2g45", "gain_db_2g45", "s11_db_2g45", "input_pct", "coil_loss_pct",
                 "coil_loss_db", "det_pct", "det_db", "peak_ghz", "peak_gain_db"],
    "noise_breakdown": ["total_uv", "wide_uv", "blocks_uv",
                        "density_100hz_nv", "density_1khz_nv", "density_10khz_nv", "density_50khz_nv"]
                       + [f"{stem}_{unit}" for stem in ["pair", "rd", "load", "ota", "bias", "biquad",
                                                        "cmp", "match"] for unit in ("uv", "pct")],
    "baseband_response": ["det_peak_db", "det_fl_khz", "det_fh_khz", "bq_peak_db", "bq_fl_khz", "bq_fh_khz"],
    "block_power": ["total_na", "sum_na", "total_uw", "mn1_na"]
                   + [f"{stem}_{unit}" for stem in ["ref", "bias", "det", "ota", "bq", "cmp"]
                      for unit in ("na", "uw")],
    "power": ["power_uw", "supply_na"],
}

CURVES = {
    "match_ac": ("match_gain.txt", ["frequency", "gain_db"]),
    "baseband_response": ("baseband_response.txt", ["frequency", "det_db", "bq_db"]),
}

# agreement asked of the breakdowns, as a fraction
NOISE_AGREEMENT = 0.01
POWER_AGREEMENT = 0.03


class RunError(Exception):
    pass


def out_folder(bench, corner):
    return Path(f"build/signoff/datasheet.{bench}.{corner}")


def run_folder(bench, corner):
    return out_folder(bench, corner) / "spec" / bench / corner


def bench_figures(text, bench, names):
    """The named figures of one run as numbers; any other line of the bench
    that is not name=value, or a named figure missing, is an error."""
    figures, _ = parse_output(text, bench)
    printed = dict(figures)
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
        values = bench_figures(text, bench, FIGURES[bench])
        check_netlists(bench, corner)
        curve = None
        if bench in CURVES:
            name, columns = CURVES[bench]
            curve = read_curve(run_folder(bench, corner) / name, columns)
    except (ValueError, RunError) as problem:
        raise RunError(f"{' '.join(command)}: {problem}; exit code {result.returncode}") from None
    print(bench, corner, "ran", flush=True)
    return values, curve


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
    """) + table(["Figure"] + CORNERS, spots)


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
        + baseband_section(results) + power_section(results) + inversion_section(squares, rows)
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
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        corners = read_corners()
        commit = commit_label()
        results, failures = run_all()
        if not failures:
            failures = cross_checks(results)
        if failures:
            raise RunError("\n".join(failures))
        squares, rows = inversion(corners, results)
        text = document(commit, corners, results, squares, rows)
    except (RunError, fom.FomError) as problem:
        print(f"datasheet_runs: failed, nothing written:\n{problem}", file=sys.stderr)
        return 1
    plot_match(results, args.out / "match_gain.png")
    plot_baseband(results, args.out / "baseband_response.png")
    plot_inversion(rows, args.out / "detector_inversion.png")
    (args.out / "datasheet_runs.rst").write_text(text)
    print(f"wrote {args.out / 'datasheet_runs.rst'} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
