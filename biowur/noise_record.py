"""make noise-record: the comparator on a seeded noise record shaped like
BQ_OUT's whole-band density, on the transistors and in the model, and the
model's view of a pole ahead of the slicer, written to doc/noise_record.rst."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .crossings import commit_name
from .model import characterise
from .model.chain import Chain, envelope
from .model.spice import ROOT, SPICEINIT, Setup, SimulationError, need, read_figures, read_table, run_deck
from .model.stages import Comparator

CORNER = "tt"
VDD = 1.8
TEMPERATURE = 27
BAND = (1.0, 10e6)
SPEC_BAND = (1e3, 90e3)
SEED = 2450
STEP = 50e-9
LENGTH = 4e-3
LEAD = 20e-6
SIGMAS = (2, 3, 4)
HYSTERESIS = {"ladder": 1, "none": 0}
DECK = ROOT / "benches" / "noise_record.sp"
OUT = ROOT / "build" / "noise_record"
EXTRACTED = ["detector", "ota"]
SCHEMATIC = ["lmatch", "bias", "gm_in", "gm_q", "gm", "comparator"]

# a pole ahead of the slicer: the marks and the calibrated mode's trips that
# it is weighed on (the specification's -36 dBm with the fixed taps, and the
# address step's aim with a rising trip 3 sigma above idle and one 1.5 mV
# step of hysteresis)
POLES = (100e3, 150e3)
MARK = (2e-6, 12e-6)
MARK_END = 32e-6
MARK_STEP = 10e-9
FIXED_DBM = -36.0
CALIBRATED_DBM = -48.0
CALIBRATED_SIGMAS = 3.0
CALIBRATED_HYSTERESIS = 1.5e-3

# BQ_OUT's density and idle level on the whole front end, as the
# sensitivity bench builds it, with no carrier
DENSITY = f"""
.param pdbm=-52
.include {ROOT}/benches/sens_setup.inc

.control
op
let bq_idle_mv = (v(xdut.bq_out) - v(xdut.vref))*1000
let vref = v(xdut.vref)
echo "bq_idle_mv = $&bq_idle_mv"
echo "vref = $&vref"
destroy all
noise v(xdut.bq_out) vnoise dec 20 1 10meg
let noise_uv = onoise_total*1e6
echo "noise_uv = $&noise_uv"
setplot noise1
set wr_singlescale
wrdata density.txt onoise_spectrum
.endc
.end
"""


def header(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = folder / "header.spice"
    path.write_text(f"* {CORNER}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}\n"
                    f".temp {TEMPERATURE}\n.param vdd={VDD}\n")
    return path


def netlist(folder):
    """The detector and OTA as extracted, every other block as drawn."""
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED]
    paths += [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in SCHEMATIC]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("missing netlists (make extract): " + ", ".join(missing))
    path = folder / "cells.spice"
    path.write_text("".join(f".include {path}\n" for path in paths))
    return path


def band_power(frequency, density, low, high, pole=None):
    """Power from low to high by the trapezoid rule, through a first-order
    pole if one is given."""
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise ValueError(f"noise sweep has no band from {low:g} to {high:g} Hz")
    frequency = frequency[band]
    power = density[band] ** 2
    if pole is not None:
        power = power / (1 + (frequency / pole) ** 2)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)


def shaped_record(frequency, density, seed=SEED, step=STEP, length=LENGTH, band=BAND):
    """Gaussian noise whose one-sided density follows the given one inside
    the band (log-log interpolation) and is zero outside it."""
    count = int(round(length / step))
    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= band[0]) & (bins <= band[1])
    shape = np.zeros_like(bins)
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    white = np.random.default_rng(seed).standard_normal(count)
    # unit white noise has a one-sided density of 2 / fs
    return np.fft.irfft(np.fft.rfft(white) * shape * np.sqrt(0.5 / step), count)


def write_record(folder, record, step=STEP, lead=LEAD, seed=SEED):
    """The record as a piecewise-linear source read from a file, from lead
    on and back at zero one step after its last sample, and the lines that
    the bench includes for it."""
    times = lead + step * np.arange(1, len(record) + 1)
    end = times[-1] + step
    points = [(0.0, 0.0), (lead, 0.0)] + list(zip(times, record)) + [(end, 0.0)]
    (folder / "record.txt").write_text("".join(f"{t:.9g} {value:.6e}\n" for t, value in points))
    (folder / "record.inc").write_text("\n".join([
        f"* seeded noise record (seed {seed}, {len(record)} samples of {step * 1e9:g} ns), "
        "written by make noise-record",
        f".param record_step={step:g} record_end={end:.9g}",
        ".csparam record_step={record_step}",
        ".csparam record_end={record_end}",
        "arecord %v([record]) record_file",
        f".model record_file filesource (file=\"{folder / 'record.txt'}\" amploffset=[0] amplscale=[1]",
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
    ]) + "\n")


def deck_text(shift_mv, hysteresis):
    """The bench with its includes resolved from benches/ and its case set."""
    text = DECK.read_text()

    def resolve(match):
        target = Path(match.group(2))
        return match.group(1) + str(target if target.is_absolute() else (DECK.parent / target).resolve())

    text = re.sub(r"^(\.include\s+)(\S+)", resolve, text, flags=re.M | re.I)
    setting = re.compile(r"^\.param shift_mv=\S+ hysteresis=\S+$", re.M)
    if len(setting.findall(text)) != 1:
        raise SimulationError(f"{DECK.name} has no single line of case parameters to set")
    text = setting.sub(f".param shift_mv={shift_mv:.6f} hysteresis={hysteresis}", text)
    return text.split("\n", 1)[1]


def run_case(name, header_path, shift_mv, hysteresis):
    """The bench at one case: its static trips (V above VREF) and WAKE."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "noise_record.sp"
    deck.write_text(f"* noise record {name}\n.include {header_path}\n" + deck_text(shift_mv, hysteresis))
    log = folder / "noise_record.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    figures = read_figures(log, result.returncode)
    rise, fall = need(figures, ["rise_trip_mv", "fall_trip_mv"], f"noise record {name}")
    table = read_table(folder / "wake.txt", 2)
    return {"rise": rise * 1e-3, "fall": fall * 1e-3, "time": table[:, 0], "wake": table[:, 1]}


def rising_edges(time_points, high, start, end):
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    return int(np.count_nonzero((time_points[rises] >= start) & (time_points[rises] <= end)))


def ideal_edges(value, rise, fall):
    """Rising edges of a slicer with no delay: up above rise, down below fall."""
    high = False
    count = 0
    for sample in value:
        if not high and sample > rise:
            high = True
            count += 1
        elif high and sample < fall:
            high = False
    return count


class StateComparator:
    """A candidate for the model's comparator, with a first stage that has
    memory: a state x follows tanh((inp - trip) / width) with a time constant
    tau, against the trip that WAKE's level selects, and WAKE changes when x
    crosses zero. Each edge's tau and width are fitted to the delay table of
    the model's block simulation, whose steps start S beyond the trip (from
    VREF for a rise, from the same overdrive above the rising trip for a
    fall):

        delay = tau ln(1 + tanh(S / width) / tanh(V / width))

    Near a trip the state is a first-order low-pass ahead of an ideal slicer."""

    def __init__(self, rise_trip, fall_trip, parameters):
        overdrive = np.asarray(parameters["overdrive"], dtype=float)
        rise, fall = parameters["rise_trip"], parameters["fall_trip"]
        self.rise_trip, self.fall_trip = rise_trip, fall_trip
        self.rise_tau, self.rise_width, self.rise_error = self.fit(
            overdrive, parameters["delay_rise"], np.full_like(overdrive, rise))
        self.fall_tau, self.fall_width, self.fall_error = self.fit(
            overdrive, parameters["delay_fall"], rise - fall + overdrive)

    @staticmethod
    def fit(overdrive, delays, starts, widths=np.logspace(-3, 0, 601)):
        """tau and width by least squares on the relative error, and the
        largest relative error left."""
        delays = np.asarray(delays, dtype=float)
        best = None
        for width in widths:
            shape = np.log(1 + np.tanh(starts / width) / np.tanh(overdrive / width))
            tau = np.sum(shape / delays) / np.sum(shape ** 2 / delays ** 2)
            error = float(np.max(np.abs(tau * shape / delays - 1)))
            if best is None or error < best[2]:
                best = (float(tau), float(width), error)
        return best

    def settled(self, inp, wake):
        return np.where(wake, np.tanh((inp - self.fall_trip) / self.fall_width),
                        np.tanh((inp - self.rise_trip) / self.rise_width))

    def step(self, wake, state, inp, step):
        target = self.settled(inp, wake)
        tau = np.where(wake, self.fall_tau, self.rise_tau)
        state = target + (state - target) * np.exp(-step / tau)
        return wake ^ np.where(wake, state < 0, state > 0), state


def wake_of(comparator, values, step):
    """WAKE of the model's comparator stepped along records of equal steps,
    one column a case."""
    wake = np.zeros(values.shape[1], dtype=bool)
    state = comparator.settled(values[0], wake) if hasattr(comparator, "settled") else np.zeros(values.shape[1])
    result = np.empty(values.shape, dtype=bool)
    for index, row in enumerate(values):
        wake, state = comparator.step(wake, state, row, step)
        result[index] = wake
    return result


def lowpass(values, step, pole):
    """A first-order pole on samples of equal steps, starting settled."""
    if pole is None:
        return values.copy()
    share = step / (1 / (2 * np.pi * pole) + step)
    result = np.empty_like(values)
    result[0] = values[0]
    for index in range(1, len(values)):
        result[index] = result[index - 1] + share * (values[index] - result[index - 1])
    return result


def edge_delays(time_points, high, start, end):
    rising = np.nonzero(high & (time_points >= start))[0]
    falling = np.nonzero(~high & (time_points >= end))[0]
    rise = time_points[rising[0]] - start if len(rising) else float("nan")
    fall = time_points[falling[0]] - end if len(falling) else float("nan")
    return rise, fall


def pole_study(chain, frequency, density, stage_tau):
    """The noise at the slicer, the mark's level above idle from mid-bit to
    its end and WAKE's delays, without a pole and with each of POLES, in the
    model."""
    grid = np.arange(0.0, MARK_END + MARK_STEP / 2, MARK_STEP)
    level = envelope(grid, [MARK])
    records = chain.simulate(grid, level, np.array([FIXED_DBM, CALIBRATED_DBM]))
    window = (grid >= MARK[0] + (MARK[1] - MARK[0]) / 2) & (grid <= MARK[1])
    rows = []
    for pole in (None,) + POLES:
        noise = np.sqrt(band_power(frequency, density, *BAND, pole=pole))
        stage = density / np.sqrt(1 + (2 * np.pi * stage_tau * frequency) ** 2)
        row = {"pole": pole, "noise": noise,
               "band_noise": np.sqrt(band_power(frequency, density, *SPEC_BAND, pole=pole)),
               "stage_noise": np.sqrt(band_power(frequency, stage, *BAND, pole=pole))}
        fixed = lowpass(records.bq_out[:, 0], MARK_STEP, pole)
        weak = lowpass(records.bq_out[:, 1], MARK_STEP, pole)
        row["fixed_level"] = float(np.min(fixed[window]) - fixed[0])
        row["weak_level"] = float(np.min(weak[window]) - weak[0])
        rise = weak[0] + CALIBRATED_SIGMAS * noise
        comparator = chain.comparator
        calibrated = Comparator(rise, rise - CALIBRATED_HYSTERESIS, comparator.overdrive,
                                np.exp(comparator.log_rise), np.exp(comparator.log_fall))
        fixed_wake = wake_of(comparator, fixed[:, None], MARK_STEP)[:, 0]
        weak_wake = wake_of(calibrated, weak[:, None], MARK_STEP)[:, 0]
        row["fixed_rise"], row["fixed_fall"] = edge_delays(grid, fixed_wake, *MARK)
        row["weak_rise"], row["weak_fall"] = edge_delays(grid, weak_wake, *MARK)
        rows.append(row)
    base = rows[0]
    for row in rows:
        row["stage_db"] = 20 * np.log10(base["stage_noise"] / row["stage_noise"])
        row["noise_db"] = 20 * np.log10(base["noise"] / row["noise"])
        row["loss_db"] = 20 * np.log10(row["weak_level"] / base["weak_level"])
        row["snr_db"] = row["noise_db"] + row["loss_db"]
    return rows


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def microseconds(value):
    return f"{value * 1e6:.2f}" if np.isfinite(value) else "no edge"


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 88) + [""]


def pole_name(pole):
    return "none" if pole is None else f"{pole / 1e3:g} kHz"


def report(summary, cases, poles, commit):
    sigma = summary["sigma"]
    rise_tau, rise_width, rise_error, fall_tau, fall_width, fall_error = summary["fit"]
    per_ms = LENGTH * 1e3
    lines = [".. Generated by make noise-record (biowur/noise_record.py); do not edit.", "",
             "Comparator on a noise record", "============================", ""]
    lines += paragraph(f"""
        Written by ``make noise-record`` on commit {commit}. The record is {LENGTH * 1e3:g} ms of
        Gaussian noise in samples of {STEP * 1e9:g} ns, drawn by numpy from seed {SEED} and
        shaped like BQ_OUT's ``.noise`` density from 1 Hz to 10 MHz at tt, on the whole front
        end as the sensitivity bench builds it (detector and OTA extracted, every other block
        schematic, no carrier). That density carries {sigma * 1e6:.0f} uV rms (sigma below), of
        which {summary['below_uv']:.0f} uV lie below the record's lowest frequency of
        {1 / LENGTH:.0f} Hz. The record's samples carry {summary['record_uv']:.0f} uV rms.
        BQ_OUT's idle level is {summary['idle_mv']:.2f} mV from VREF.""")
    lines += paragraph("""
        The record drives the comparator (schematic) with its bias block through 100 kohm,
        riding on the ladder's VREF, as a piecewise-linear source read from a file (XSPICE
        filesource) with the time step held to the sample step. The ladder's taps stay where
        the bias block puts them, and the record's mean is set 2, 3 or 4 sigma below the
        comparator's static rising trip, so that the rising reference lies that far above
        BQ_OUT's idle level. With the ladder's hysteresis the falling reference is the falling
        tap, and with none both references are the rising tap. A slow ramp after the record
        gives the static trips of the same run. The model's comparator takes these trips and
        the delay against overdrive of the model's own block simulation at tt, and steps along
        the same samples. The ideal slicer switches on the samples at the same trips with no
        delay.""")
    header = ["hysteresis", "rising trip (sigma)", "rising trip (mV)", "falling trip (mV)",
              "ideal slicer", "transistors", "model", "candidate"]
    rows = []
    for case in cases:
        rows.append([case["hysteresis"], f"{case['sigmas']:g}",
                     f"{case['rise_above_mean'] * 1e3:.2f}", f"{case['fall_above_mean'] * 1e3:.2f}"]
                    + [f"{case[key]} ({case[key] / per_ms:.2f}/ms)"
                       for key in ("ideal", "transistors", "model", "candidate")])
    lines += table(header, rows)
    lines += paragraph(f"""
        Trips are static and given above the record's mean. Counts are WAKE's rising edges
        through half the supply over the {LENGTH * 1e3:g} ms record, with the rate per ms.""")
    lines += paragraph(f"""
        The model's comparator integrates 1/delay(overdrive) from each crossing and restarts at
        every crossing back, and below the smallest overdrive of its table (5 mV) its delay
        grows as 1/overdrive. The candidate carries a first-stage state instead, fitted to the
        same table: tau {rise_tau * 1e6:.2f} us and width {rise_width * 1e3:.1f} mV for a rise
        (largest delay error {rise_error * 100:.0f} %), {fall_tau * 1e6:.2f} us and
        {fall_width * 1e3:.1f} mV for a fall ({fall_error * 100:.0f} %).""")

    lines += ["A pole ahead of the slicer", "--------------------------", ""]
    lines += paragraph(f"""
        A first-order pole between BQ_OUT and the comparator, which only the calibrated mode
        would switch in, is weighed here in the model at tt. The noise is the ``.noise``
        density above through the pole, and in the last column through the candidate's first
        stage as well (a pole at {1 / (2 * np.pi * rise_tau) / 1e3:.0f} kHz), which is what the
        comparator decides on where noise hovers about a trip. Figures are rms in uV.""")
    rows = [[pole_name(row["pole"]), f"{row['noise'] * 1e6:.0f}", f"{row['band_noise'] * 1e6:.0f}",
             f"{row['stage_noise'] * 1e6:.0f} ({row['stage_db']:+.2f} dB)"] for row in poles]
    lines += table(["pole", "1 Hz to 10 MHz", "1 to 90 kHz", "first stage"], rows)
    lines += paragraph(f"""
        A 10 us mark starts 2 us into the run, and its level is BQ_OUT's lowest above idle from
        mid-bit to the mark's end, where the decoder reads WAKE. At {FIXED_DBM:g} dBm the
        comparator keeps the specification's fixed taps. At {CALIBRATED_DBM:g} dBm its rising
        trip sits {CALIBRATED_SIGMAS:g} sigma of the whole band (with the pole where there is
        one) above idle and its falling trip {CALIBRATED_HYSTERESIS * 1e3:g} mV lower, as a
        calibrated threshold would. Delays are WAKE's rise after the mark starts and its fall
        after the mark ends. The SNR change is the whole band's fall less the level's loss at
        {CALIBRATED_DBM:g} dBm.""")
    rows = [[pole_name(row["pole"]), f"{row['fixed_level'] * 1e3:.1f}", microseconds(row["fixed_rise"]),
             microseconds(row["fixed_fall"]), f"{row['weak_level'] * 1e3:.2f}",
             microseconds(row["weak_rise"]), microseconds(row["weak_fall"]), f"{row['snr_db']:+.2f}"]
            for row in poles]
    lines += table(["pole", f"{FIXED_DBM:g} dBm level (mV)", "rise (us)", "fall (us)",
                    f"{CALIBRATED_DBM:g} dBm level (mV)", "rise (us)", "fall (us)", "SNR change (dB)"],
                   rows)
    lines += paragraph(f"The run took {summary['cpu_minutes']:.1f} CPU minutes of ngspice.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.noise_record")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "noise_record.rst")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        setup = Setup(header(OUT), netlist(OUT), OUT, CORNER, VDD)
        figures = run_deck(setup, "density", DENSITY)
        idle_mv, vref, noise_uv = need(figures, ["bq_idle_mv", "vref", "noise_uv"], "density")
        density_table = read_table(OUT / "density.txt", 2)
        frequency, density = density_table[:, 0], density_table[:, 1]
        sigma = np.sqrt(band_power(frequency, density, *BAND))
        if abs(sigma * 1e6 / noise_uv - 1) > 0.01:
            raise SimulationError(f"the density integrates to {sigma * 1e6:.1f} uV against "
                                  f"ngspice's {noise_uv:.1f} uV")

        record = shaped_record(frequency, density)
        write_record(OUT, record)
        cases = [{"name": f"{name}_{sigmas}", "hysteresis": name, "sigmas": sigmas, "flag": flag}
                 for sigmas in SIGMAS for name, flag in HYSTERESIS.items()]

        # the comparator's trips place the cases, which then run beside the
        # rest of the model's block simulations
        parameters = {"corner": CORNER, "vdd": VDD, "vref": vref}
        characterise.comparator(setup, parameters)
        for case in cases:
            # the record's mean, above VREF, that many sigma below the static rising trip
            case["shift"] = parameters["rise_trip"] - case["sigmas"] * sigma
        workers = max(1, len(os.sched_getaffinity(0)))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_case, case["name"], setup.header, case["shift"] * 1e3, case["flag"])
                       for case in cases]
            characterise.detector(setup, parameters)
            characterise.cells(setup, parameters)
            (OUT / "parameters.json").write_text(json.dumps(parameters, indent=1))
            runs = [future.result() for future in futures]

        chain = Chain(parameters)
        for case, run in zip(cases, runs):
            high = run["wake"] > VDD / 2
            if high[0]:
                raise SimulationError(f"noise record {case['name']}: WAKE starts high")
            case["transistors"] = rising_edges(run["time"], high, LEAD, LEAD + LENGTH)
            case["rise"], case["fall"] = run["rise"], run["fall"]
            case["rise_above_mean"] = case["rise"] - case["shift"]
            case["fall_above_mean"] = case["fall"] - case["shift"]
            case["ideal"] = ideal_edges(case["shift"] + record, case["rise"], case["fall"])
        comparator = Comparator(np.array([case["rise"] for case in cases]),
                                np.array([case["fall"] for case in cases]), parameters["overdrive"],
                                parameters["delay_rise"], parameters["delay_fall"])
        shifts = np.array([case["shift"] for case in cases])
        candidate = StateComparator(comparator.rise_trip, comparator.fall_trip, parameters)
        for key, model in (("model", comparator), ("candidate", candidate)):
            wake = wake_of(model, record[:, None] + shifts, STEP)
            for column, case in enumerate(cases):
                case[key] = int(np.count_nonzero(wake[1:, column] & ~wake[:-1, column]))
        for case in cases:
            print(f"{case['name']}: trips {case['rise_above_mean'] * 1e3:.2f} / "
                  f"{case['fall_above_mean'] * 1e3:.2f} mV above the mean, rising edges ideal "
                  f"{case['ideal']}, transistors {case['transistors']}, model {case['model']}, "
                  f"candidate {case['candidate']}", flush=True)
        summary_fit = (candidate.rise_tau, candidate.rise_width, candidate.rise_error,
                       candidate.fall_tau, candidate.fall_width, candidate.fall_error)

        poles = pole_study(chain, frequency, density, candidate.rise_tau)
    except (SimulationError, ValueError) as problem:
        print(f"noise record: {problem}", file=sys.stderr)
        return 1

    low = band_power(frequency, density, BAND[0], 1 / LENGTH)
    summary = {"sigma": sigma, "idle_mv": idle_mv, "record_uv": float(np.std(record)) * 1e6,
               "below_uv": np.sqrt(low) * 1e6, "cpu_minutes": child_cpu_minutes(),
               "fit": summary_fit}
    args.out.write_text(report(summary, cases, poles, commit_name()))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
