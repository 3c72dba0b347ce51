"""make model-sweep: the model over input power and modulating frequency at
the three corners, with the parameters of the sign-off benches' own block
simulations, recorded in doc/model_sweep.rst and two plots."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..crossings import commit_name, parse_output, sim_command
from . import bench, characterise
from .chain import Chain, envelope, marks_of, time_grid
from .decode import decode, window_margins

CONFIG = "signoff/biowur.toml"
CORNERS = ["tt", "ss", "ff"]
POWERS = np.arange(-60.0, -9.0, 2.0)
FREQUENCIES = [100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
PERIODS = 3
BIT_RATES = [100e3, 50e3, 20e3, 10e3, 5e3, 2e3, 1e3, 500.0]
LONG_MARK = 20e-3
THRESHOLD_POWERS = np.arange(-46.0, -29.0, 1.0)
ONE_MARK = [1, 0]
OUT = Path("build/signoff")


def run_bench(name, corner):
    out = OUT / f"model_sweep.{name}.{corner}"
    command = sim_command(name, corner, [], config=CONFIG, out=out)
    result = subprocess.run(command, capture_output=True, text=True)
    figures, _ = parse_output(result.stdout + result.stderr, name)
    return dict((key, float(value)) for key, value in figures), out / "spec" / name / corner


def offsets_of(chain):
    return np.array([bench.OFFSET_SIGMAS[name] * chain.sigma for name in bench.OFFSET_SIGMAS])


def power_sweep(chain):
    """Pattern errors and margins, and the mark-minus-space swing of one mark,
    at each input power; every offset."""
    offsets = offsets_of(chain)
    powers = np.repeat(POWERS, len(offsets))
    shifts = np.tile(offsets, len(POWERS))
    record = bench.pattern_record(chain, powers, shifts)
    errors, margins = bench.score(chain, record)
    errors = np.array(errors).reshape(len(POWERS), len(offsets))
    margins = np.array(margins).reshape(len(POWERS), len(offsets))

    time = np.arange(0.0, 22e-6 + 5e-9, 10e-9)
    single = chain.simulate(time, envelope(time, [(2e-6, 12e-6)]), POWERS)
    mark = (time >= 2e-6) & (time <= 12e-6)
    space = time >= 12e-6
    swing = single.bq_out[mark].max(axis=0) - single.bq_out[space].min(axis=0)
    gain = 20 * np.log10(swing / chain.match.matched_amplitude(POWERS))
    snr = 20 * np.log10(swing / chain.noise.rms(*characterise.NOISE_BAND))
    return errors.max(axis=1), margins.min(axis=1), gain, snr


def decode_thresholds(chain):
    """The lowest power from which one mark and a space, and the pattern,
    decode at every power tried up to -30 dBm: with no offset and at the
    worst of 0 and 3 sigma of either sign."""
    offsets = offsets_of(chain)
    none = list(bench.OFFSET_SIGMAS).index("none")
    result = {}
    for label, bits in (("one mark", ONE_MARK), ("pattern", bench.PATTERN)):
        powers = np.repeat(THRESHOLD_POWERS, len(offsets))
        shifts = np.tile(offsets, len(THRESHOLD_POWERS))
        record = bench.pattern_record(chain, powers, shifts, bits=bits)
        errors, _ = bench.score(chain, record, bits=bits)
        errors = np.array(errors).reshape(len(THRESHOLD_POWERS), len(offsets))
        for case, failed in (("no offset", errors[:, none] > 0), ("worst offset", errors.max(axis=1) > 0)):
            failing = np.nonzero(failed)[0]
            if len(failing) == len(THRESHOLD_POWERS):
                result[(label, case)] = None
            elif len(failing) == 0:
                result[(label, case)] = float(THRESHOLD_POWERS[0])
            else:
                result[(label, case)] = float(THRESHOLD_POWERS[failing.max() + 1]) \
                    if failing.max() + 1 < len(THRESHOLD_POWERS) else None
    return result


def square_wave(chain, frequency, pdbm=bench.PATTERN_DBM):
    """Alternating marks and spaces of half a period each: errors and the
    smallest margin over the offsets."""
    bit_time = 0.5 / frequency
    bits = [1, 0] * PERIODS
    end = bench.LEAD_IN + (len(bits) + 1) * bit_time
    marks = marks_of(bits, bit_time, bench.LEAD_IN)
    time = time_grid(end, marks)
    offsets = offsets_of(chain)
    record = chain.simulate(time, envelope(time, marks), np.full(len(offsets), pdbm), offsets)
    errors, margins = [], []
    for column in range(len(offsets)):
        errors.append(decode(time, record.wake[:, column] > 0.5, bits, bit_time, bench.LEAD_IN).errors)
        margins.append(float(np.min(window_margins(
            time, record.comparator_input[:, column], bits, bit_time, bench.LEAD_IN,
            chain.comparator.rise_trip, chain.comparator.fall_trip))))
    return max(errors), min(margins)


def longest_mark(chain, pdbm=bench.PATTERN_DBM):
    """How long WAKE stays high through one continuous mark, at the offset
    that shortens it most (s); the mark lasts LONG_MARK."""
    marks = [(bench.LEAD_IN, bench.LEAD_IN + LONG_MARK)]
    end = bench.LEAD_IN + LONG_MARK + 1e-3
    time = time_grid(end, marks)
    offsets = offsets_of(chain)
    record = chain.simulate(time, envelope(time, marks), np.full(len(offsets), pdbm), offsets)
    lengths = []
    for column in range(len(offsets)):
        high = record.wake[:, column] > 0.5
        rise, fall = bench.edge_delays(time, high, bench.LEAD_IN, bench.LEAD_IN)
        if not np.isfinite(rise):
            lengths.append(0.0)
            continue
        after = np.nonzero(~high & (time > bench.LEAD_IN + rise))[0]
        fall_time = time[after[0]] if len(after) else np.inf
        lengths.append(min(fall_time, marks[0][1]) - bench.LEAD_IN)
    return min(lengths)


def lowest_bit_rate(chain):
    """The lowest rate of BIT_RATES down to which 10011101 decodes at every
    offset, and the first rate that fails (None if none fails)."""
    lowest, failed = None, None
    for rate in BIT_RATES:
        bit_time = 1 / rate
        offsets = offsets_of(chain)
        record = bench.pattern_record(chain, np.full(len(offsets), bench.PATTERN_DBM), offsets,
                                      bit_time=bit_time, grid=time_grid)
        errors, _ = bench.score(chain, record, bit_time=bit_time)
        if max(errors):
            failed = rate
            break
        lowest = rate
    return lowest, failed


def plot(results, transistor_points, commit, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, result in results.items():
        line, = axis.plot(POWERS, result["gain"], label=f"model {corner}")
        points = transistor_points.get(corner, [])
        if points:
            axis.plot([p for p, _ in points], [g for _, g in points], "o", color=line.get_color(),
                      label=f"transistors {corner}")
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(f"BQ_OUT mark minus space over the matched amplitude ({commit})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "model_gain.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, result in results.items():
        margins = np.array(result["frequency_margin"]) * 1e3
        line, = axis.semilogx(FREQUENCIES, margins, label=corner)
        failed = [f for f, e in zip(FREQUENCIES, result["frequency_errors"]) if e]
        axis.semilogx(failed, [m for f, m, e in zip(FREQUENCIES, margins, result["frequency_errors"]) if e],
                      "x", color=line.get_color())
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("modulating frequency (Hz)")
    axis.set_ylabel("smallest window margin (mV)")
    axis.set_title(f"-36 dBm square wave, worst of 0 and +-3 sigma offset ({commit}); x: errors",
                   fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "model_frequency.png")
    plt.close(figure)


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def report(results, commit):
    lines = [
        ".. Generated by make model-sweep (biowur/model/sweep.py); do not edit.",
        "",
        "Model sweep",
        "===========",
        "",
        f"The model of ``biowur/model`` at commit {commit}, with parameters from the block",
        "simulations of the sign-off bench ``model_pattern`` at each corner (the detector",
        "and OTA extracted, capacitance only, every other block schematic). Errors count",
        "bits of 10011101 at 100 kb/s (or of the square wave) by the decode benches' rule,",
        "at the worst of no offset and 3 sigma of either sign. Margins are the comparator",
        "input's smallest distance from the threshold that could flip a window. Failures",
        "are listed as they came out.",
        "",
        "Input power",
        "-----------",
        "",
    ]
    header = ["dBm"] + [f"{c} {k}" for c in results for k in ("errors", "margin mV", "gain dB", "SNR dB")]
    rows = []
    for index, power in enumerate(POWERS):
        row = [f"{power:.0f}"]
        for result in results.values():
            row += [str(int(result["errors"][index])), f"{result['margin'][index] * 1e3:.1f}",
                    f"{result['gain'][index]:.2f}", f"{result['snr'][index]:.1f}"]
        rows.append(row)
    lines += table(header, rows)
    lines += ["Decode threshold", "----------------", "",
              "The lowest input power from which one mark and a space (the decode benches' case)",
              "and 10011101 decode at every power tried, in 1 dB steps from -46 to -30 dBm.",
              "A dash means that no power tried from the bottom of the range gives a clean run",
              "up to -30 dBm, and -46 that every power tried decodes.", ""]
    header = ["case"] + list(results)
    rows = []
    for key in (("one mark", "no offset"), ("one mark", "worst offset"),
                ("pattern", "no offset"), ("pattern", "worst offset")):
        values = [result["thresholds"][key] for result in results.values()]
        rows.append([f"{key[0]}, {key[1]} (dBm)"] + [f"{value:.0f}" if value is not None else "-"
                                                     for value in values])
    lines += table(header, rows)
    lines += ["Modulating frequency", "--------------------", "",
              f"A square wave of {PERIODS} periods at -36 dBm, each half period a bit.", ""]
    header = ["Hz"] + [f"{c} {k}" for c in results for k in ("errors", "margin mV")]
    rows = []
    for index, frequency in enumerate(FREQUENCIES):
        row = [f"{frequency:g}"]
        for result in results.values():
            row += [str(int(result["frequency_errors"][index])),
                    f"{result['frequency_margin'][index] * 1e3:.1f}"]
        rows.append(row)
    lines += table(header, rows)
    lines += ["Limits of use", "-------------", ""]
    header = ["corner", "longest mark (ms)", "lowest bit rate decoded", "first rate that fails"]
    rows = []
    for corner, result in results.items():
        failed = result["rate_failed"]
        rows.append([corner, f"{result['longest'] * 1e3:.3f}",
                     f"{result['lowest_rate'] / 1e3:g} kb/s" if result["lowest_rate"] else "none",
                     f"{failed / 1e3:g} kb/s" if failed else "none down to 0.5 kb/s"])
    lines += table(header, rows)
    worst_corner, worst_length = bench.shortest({c: r["longest"] for c, r in results.items()})
    rates = [r["lowest_rate"] for r in results.values()]
    lowest = None if any(rate is None for rate in rates) else max(rates)
    lines += [f"Longest continuous mark that WAKE holds, at the worst corner and offset: "
              f"{worst_length * 1e3:.3f} ms ({worst_corner}).",
              f"Lowest bit rate of those tried at which 10011101 decodes at every corner and "
              f"offset: {lowest / 1e3:g} kb/s." if lowest else
              "10011101 does not decode at 100 kb/s at every corner and offset.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.model.sweep")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    commit = commit_name()
    jobs = [(name, corner) for corner in CORNERS for name in ("model_pattern", "model_gain")]
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: run_bench(*job), jobs)))

    results, transistor_points = {}, {}
    for corner in CORNERS:
        figures, folder = runs[("model_pattern", corner)]
        chain = Chain(characterise.load(folder / "parameters.json"))
        gain_figures, _ = runs[("model_gain", corner)]
        matched = float(chain.match.matched_amplitude(-36.0))
        transistor_points[corner] = [
            (-40.0, gain_figures["gain_transistor_db"]),
            (-36.0, 20 * np.log10(gain_figures["swing_36_transistor_mv"] * 1e-3 / matched))]
        errors, margin, gain, snr = power_sweep(chain)
        frequency = [square_wave(chain, f) for f in FREQUENCIES]
        lowest_rate, rate_failed = lowest_bit_rate(chain)
        results[corner] = {
            "errors": errors, "margin": margin, "gain": gain, "snr": snr,
            "frequency_errors": [e for e, _ in frequency], "frequency_margin": [m for _, m in frequency],
            "longest": longest_mark(chain), "lowest_rate": lowest_rate, "rate_failed": rate_failed,
            "thresholds": decode_thresholds(chain),
        }
        print(f"{corner}: pattern bit_errors {figures['bit_errors']:g}, longest mark "
              f"{results[corner]['longest'] * 1e3:.3f} ms, lowest bit rate {lowest_rate}")
    folder = Path(args.doc)
    (folder / "model_sweep.rst").write_text(report(results, commit))
    plot(results, transistor_points, commit, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
