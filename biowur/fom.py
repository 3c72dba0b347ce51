import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GATE_START = 0.0
GATE_STOP = 1.8
GATE_STEP = 0.005
SOURCE_STEP = 0.005
DRAIN_VOLTAGE = 0.9
SUPPLY = 1.8

# the kit scales instance sizes by 1u, but its bin limits are written in metres
MICRON = 1e-6

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
SWEEP_FILE = "sweep.txt"
SWEEP_COLUMNS = ["v-sweep", "v(g)", "v(s)", "v(b)", "i(vdrain)"]
REPORT_CURRENTS = [10e-9, 30e-9, 100e-9, 300e-9, 1e-6]
PLATEAU_FRACTION = 0.7


class FomError(Exception):
    pass


class KitError(FomError):
    pass


class SweepOutputError(FomError):
    pass


class PolarityError(FomError):
    pass


@dataclass
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds_length(self, length):
        return self.lmin * (1 - 1e-9) <= length <= self.lmax * (1 + 1e-9)

    def holds(self, length, width):
        return self.holds_length(length) and self.wmin * (1 - 1e-9) <= width <= self.wmax * (1 + 1e-9)


@dataclass
class Device:
    name: str
    polarity: int
    bins: list

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.name}"


@dataclass
class Figures:
    gate_voltage: np.ndarray
    drain_current: np.ndarray
    gm_over_id: np.ndarray
    gms_over_id: np.ndarray
    current_per_square: np.ndarray
    curvature_over_id: np.ndarray


# kit lookup

def combined_models(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the SKY130 models cannot be found")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise KitError(f"no sky130.lib.spice under {folder} (PDK_ROOT={pdk_root})")
    return folder


def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def model_bins(block):
    bins = []
    polarities = set()
    for statement in statements(block):
        words = statement.split()
        if len(words) < 3 or words[0].lower() != ".model" or words[2].lower() not in ("nmos", "pmos"):
            continue
        polarities.add(1 if words[2].lower() == "nmos" else -1)
        limits = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*([-+0-9.eE]+)", statement, re.IGNORECASE))
        limits = {key.lower(): float(value) for key, value in limits.items()}
        bins.append(Bin(limits.get("lmin", 0.0), limits.get("lmax", np.inf),
                        limits.get("wmin", 0.0), limits.get("wmax", np.inf)))
    return polarities, bins


def find_device(name, models_folder):
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise KitError(f"device {name!r} is not a valid kit device name")
    header = re.compile(rf"^\.subckt\s+sky130_fd_pr__{name}\s.*?^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    for path in sorted(models_folder.rglob("*.spice")):
        match = header.search(path.read_text(errors="replace"))
        if not match:
            continue
        polarities, bins = model_bins(match.group(0))
        if len(polarities) != 1 or not bins:
            raise KitError(f"device {name} is in the kit but is not a binned MOSFET")
        return Device(name, polarities.pop(), bins)
    raise KitError(f"device {name} is not in the kit models under {models_folder}")


def check_size(device, length, width):
    metres_long = length * MICRON
    metres_wide = width * MICRON
    if not any(model_bin.holds_length(metres_long) for model_bin in device.bins):
        shortest = min(model_bin.lmin for model_bin in device.bins) / MICRON
        longest = max(model_bin.lmax for model_bin in device.bins) / MICRON
        raise KitError(f"length {length:g} um is outside the model bins of {device.name} "
                       f"({shortest:g} um to {longest:g} um)")
    if not any(model_bin.holds(metres_long, metres_wide) for model_bin in device.bins):
        raise KitError(f"width {width:g} um at length {length:g} um is outside the model bins of {device.name}")


# ngspice sweep

def gate_grid():
    count = int(round((GATE_STOP - GATE_START) / GATE_STEP)) + 1
    return GATE_START + GATE_STEP * np.arange(count)


def source_grid():
    return SOURCE_STEP * np.array([-1.0, 0.0, 1.0])


def deck_text(device, length, width, models_folder, corner, temperature):
    sign = device.polarity
    bulk = 0.0 if sign > 0 else SUPPLY
    return f"""* {device.name} inversion-level sweep, L={length:g} W={width:g}
.lib {models_folder / 'sky130.lib.spice'} {corner}
.option temp={temperature:g} tnom={temperature:g}
.option reltol=1e-5 abstol=1e-16 gmin=1e-15

vbulk b 0 dc {bulk:g}
vgate g b dc 0
vsource s b dc 0
vdrain d b dc {sign * DRAIN_VOLTAGE:g}
xm1 d g s b {device.subcircuit} L={length:g} W={width:g} nf=1

.dc vsource {-sign * SOURCE_STEP:g} {sign * SOURCE_STEP:g} {sign * SOURCE_STEP:g} vgate {sign * GATE_START:g} {sign * GATE_STOP:g} {sign * GATE_STEP:g}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata {SWEEP_FILE} v(g) v(s) v(b) i(vdrain)
.endc
.end
"""


def run_ngspice(run_folder, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FomError("ngspice is not on PATH")
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    (run_folder / "sweep.cir").write_text(deck)
    (run_folder / SWEEP_FILE).unlink(missing_ok=True)
    result = subprocess.run([ngspice, "-b", "sweep.cir", "-o", "ngspice.log"], cwd=run_folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=600)
    if result.returncode != 0:
        raise FomError(f"ngspice exited with {result.returncode}, see {run_folder / 'ngspice.log'}")
    return run_folder / SWEEP_FILE


def read_sweep(path, gate_voltage, source_voltage, polarity=1):
    path = Path(path)
    if not path.is_file():
        raise SweepOutputError(f"ngspice output {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SweepOutputError(f"ngspice output {path} is empty")
    if [name.lower() for name in lines[0]] != SWEEP_COLUMNS:
        raise SweepOutputError(f"ngspice output {path} has columns {lines[0]}, expected {SWEEP_COLUMNS}")

    expected = len(gate_voltage) * len(source_voltage)
    if len(lines) - 1 != expected:
        raise SweepOutputError(f"ngspice output {path} has {len(lines) - 1} points, expected {expected}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise SweepOutputError(f"ngspice output {path} is garbled ({error})") from None
    if data.shape[1] != len(SWEEP_COLUMNS) or not np.all(np.isfinite(data)):
        raise SweepOutputError(f"ngspice output {path} is garbled (ragged or non-finite values)")

    shape = (len(gate_voltage), len(source_voltage))
    gate = (polarity * (data[:, 1] - data[:, 3])).reshape(shape)
    source = (polarity * (data[:, 2] - data[:, 3])).reshape(shape)
    if not (np.allclose(gate, np.asarray(gate_voltage)[:, None], atol=1e-6)
            and np.allclose(source, np.asarray(source_voltage)[None, :], atol=1e-6)):
        raise SweepOutputError(f"ngspice output {path} does not follow the requested sweep grid")
    return (-polarity * data[:, 4]).reshape(shape)


# figures of merit

def figures_of_merit(gate_voltage, source_voltage, drain_current, width, length, floor=1e-9):
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    source_voltage = np.asarray(source_voltage, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if source_voltage.shape != (3,) or not np.isclose(source_voltage[1], 0.0) \
            or not np.isclose(source_voltage[2], -source_voltage[0]) or source_voltage[2] <= 0:
        raise ValueError("source voltages must be -h, 0, +h")
    if drain_current.shape != (len(gate_voltage), 3):
        raise ValueError("drain current must have one row per gate voltage and one column per source voltage")

    step = source_voltage[2]
    below, centre, above = drain_current.T
    if centre.max() <= 0:
        raise PolarityError("drain current is never positive, so the current sign is swapped")

    gm = np.gradient(centre, gate_voltage, edge_order=2)
    gms = -(above - below) / (2 * step)
    curvature = (above - 2 * centre + below) / step**2

    conducting = centre > floor * centre.max()
    wrong = conducting & (gms <= 0)
    if wrong.any():
        raise PolarityError(f"gms is not positive at {wrong.sum()} of {conducting.sum()} bias points "
                            f"(first at VG = {gate_voltage[wrong][0]:.3f} V), so the source voltage sign "
                            "is swapped: ID must fall as VS rises")

    current = centre[conducting]
    return Figures(
        gate_voltage=gate_voltage[conducting],
        drain_current=current,
        gm_over_id=gm[conducting] / current,
        gms_over_id=gms[conducting] / current,
        current_per_square=current / (width / length),
        curvature_over_id=curvature[conducting] / current,
    )


def rising_part(figures):
    falls = np.flatnonzero(np.diff(figures.drain_current) <= 0)
    return slice(falls[-1] + 1 if falls.size else 0, None)


def values_at_currents(figures, currents):
    part = rising_part(figures)
    log_current = np.log10(figures.drain_current[part])
    rows = []
    for current in currents:
        row = [np.interp(np.log10(current), log_current, values[part], left=np.nan, right=np.nan)
               for values in (figures.gm_over_id, figures.gms_over_id, figures.curvature_over_id)]
        rows.append((current, *row))
    return rows


def values_at_density(figures, density):
    part = rising_part(figures)
    log_density = np.log10(figures.current_per_square[part])
    if not (density > 0 and log_density[0] <= np.log10(density) <= log_density[-1]):
        raise FomError(f"{density:g} A per square is outside the sweep "
                       f"({10**log_density[0]:.3g} A to {10**log_density[-1]:.3g} A per square)")
    return tuple(float(np.interp(np.log10(density), log_density, values[part]))
                 for values in (figures.gm_over_id, figures.gms_over_id, figures.curvature_over_id))


def plateaus(figures):
    return figures.gm_over_id.max(), figures.gms_over_id.max(), figures.curvature_over_id.max()


def current_at_fraction(figures, fraction=PLATEAU_FRACTION):
    peak = int(np.argmax(figures.gm_over_id))
    target = fraction * figures.gm_over_id[peak]
    after = np.flatnonzero(figures.gm_over_id[peak:] < target)
    if not after.size:
        return None
    upper = peak + after[0]
    lower = upper - 1
    log_current = np.interp(target,
                            [figures.gm_over_id[upper], figures.gm_over_id[lower]],
                            np.log10(figures.drain_current[[upper, lower]]))
    return 10**log_current


# outputs

TABLE_HEADER = ["ID (A)", "gm/ID (1/V)", "gms/ID (1/V)", "ID/(W/L) (A)", "(d2ID/dVS2)/ID (1/V^2)", "VG (V)"]


def write_table(path, figures):
    columns = np.column_stack([figures.drain_current, figures.gm_over_id, figures.gms_over_id,
                               figures.current_per_square, figures.curvature_over_id, figures.gate_voltage])
    np.savetxt(path, columns, delimiter=",", header=",".join(TABLE_HEADER), comments="", fmt="%.6e")


def write_plot(path, figures, title, width, length):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    current = figures.drain_current
    figure, (slope_axis, curvature_axis) = plt.subplots(2, 1, sharex=True, figsize=(7, 7))
    slope_axis.semilogx(current, figures.gm_over_id, label="gm/ID")
    slope_axis.semilogx(current, figures.gms_over_id, label="gms/ID")
    slope_axis.set_ylabel("1/V")
    slope_axis.legend()
    slope_axis.grid(True, which="both", alpha=0.3)
    slope_axis.set_title(title)

    squares = width / length
    top = slope_axis.secondary_xaxis("top", functions=(lambda i: i / squares, lambda i: i * squares))
    top.set_xlabel("ID/(W/L) (A)")

    curvature_axis.semilogx(current, figures.curvature_over_id, color="tab:green")
    curvature_axis.set_ylabel("(d2ID/dVS2)/ID (1/V^2)")
    curvature_axis.set_xlabel("ID (A)")
    curvature_axis.grid(True, which="both", alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def density_summary(figures, densities):
    gm_plateau, gms_plateau, curvature_plateau = plateaus(figures)
    lines = []
    for density in densities:
        gm, gms, curvature = values_at_density(figures, density)
        lines.append(f"at {density * 1e9:.2f} nA per square: gm/ID {gm:.2f} 1/V ({gm / gm_plateau:.0%} of plateau), "
                     f"gms/ID {gms:.2f} 1/V ({gms / gms_plateau:.0%}), "
                     f"(d2ID/dVS2)/ID {curvature:.0f} 1/V^2 ({curvature / curvature_plateau:.0%})")
    return lines


def summary(figures):
    gm_plateau, gms_plateau, curvature_plateau = plateaus(figures)
    lines = [f"plateau: gm/ID {gm_plateau:.2f} 1/V, gms/ID {gms_plateau:.2f} 1/V, "
             f"(d2ID/dVS2)/ID {curvature_plateau:.0f} 1/V^2"]
    knee = current_at_fraction(figures)
    if knee is None:
        lines.append(f"gm/ID stays above {PLATEAU_FRACTION:.0%} of its plateau over the sweep")
    else:
        lines.append(f"gm/ID falls to {PLATEAU_FRACTION:.0%} of its plateau at ID = {knee * 1e9:.1f} nA")
    lines.append(f"{'ID':>9}  {'gm/ID':>7}  {'gms/ID':>7}  {'(d2ID/dVS2)/ID':>14}")
    for current, gm, gms, curvature in values_at_currents(figures, REPORT_CURRENTS):
        lines.append(f"{current * 1e9:6.0f} nA  {gm:7.2f}  {gms:7.2f}  {curvature:14.0f}")
    return "\n".join(lines)


def positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not value > 0 or not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.fom",
                                     description="gm/ID and source-curvature figures of merit of a SKY130 MOSFET")
    parser.add_argument("--device", required=True, help="kit device without prefix, e.g. nfet_01v8_lvt")
    parser.add_argument("--length", type=float, required=True, help="channel length in um")
    parser.add_argument("--width", type=float, default=1.0, help="channel width in um (default 1)")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temperature", type=float, default=27.0, help="degrees C (default 27)")
    parser.add_argument("--density", type=positive_float, nargs="+", default=[],
                        help="also read the figures at these currents per square, in A")
    parser.add_argument("--out", type=Path, default=Path("build/fom"), help="output folder")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        models_folder = combined_models()
        device = find_device(arguments.device, models_folder)
        check_size(device, arguments.length, arguments.width)

        stem = f"{device.name}_l{arguments.length:g}_w{arguments.width:g}_{arguments.corner}"
        deck = deck_text(device, arguments.length, arguments.width, models_folder,
                         arguments.corner, arguments.temperature)
        output = run_ngspice(arguments.out / f"run_{stem}", deck)

        gate_voltage = gate_grid()
        source_voltage = source_grid()
        current = read_sweep(output, gate_voltage, source_voltage, device.polarity)
        figures = figures_of_merit(gate_voltage, source_voltage, current, arguments.width, arguments.length)
        density_lines = density_summary(figures, arguments.density)
    except FomError as error:
        print(f"fom: error: {error}", file=sys.stderr)
        return 1

    write_table(arguments.out / f"{stem}.csv", figures)
    title = (f"{device.name} W={arguments.width:g} L={arguments.length:g}, "
             f"{arguments.corner} {arguments.temperature:g} C, |VDS|={DRAIN_VOLTAGE:g} V")
    write_plot(arguments.out / f"{stem}.png", figures, title, arguments.width, arguments.length)
    print("\n".join([title, summary(figures), *density_lines]))
    print(f"wrote {arguments.out / stem}.csv and .png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
