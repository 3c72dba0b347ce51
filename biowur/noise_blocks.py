"""Split the integrated output noise of benches/noise_breakdown.sp by block
and by device group.

Runs as the bench's post script in the run folder that signoff names in
SIGNOFF_DIR, and prints each block's figures as name = number."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

DEVICES_FILE = "noise_devices.txt"
DENSITY_FILE = "noise_density.txt"
CELLS_FILE = "cells.spice"
DECK_FILE = "run.sp"
TOTAL = "onoise_total"
ENTRY = re.compile(r"([^\s=]+) = ([-+0-9.eE]+)")

# figure stem, block as the datasheet names it
BLOCKS = [
    ("pair", "detector transistors (MN1, MN2)"),
    ("rd", "Rd"),
    ("load", "detector load, clamp and filters"),
    ("ota", "OTA"),
    ("bias", "bias block"),
    ("biquad", "biquad"),
    ("cmp", "comparator input"),
    ("match", "source resistance and coil loss"),
]

# instances of biowur (spice/biowur.spice)
TOP_BLOCKS = {"xbias": "bias", "xmatch": "match", "xota": "ota", "xbq": "biquad", "xcmp": "cmp"}

# device groups inside the blocks: figure stem, name in the datasheet, leaf cell
GROUPS = [
    ("gm_in_mirror", "gm_in's NMOS mirror", "gm_in"),
    ("gm_q_mirror", "gm_q's NMOS mirror", "gm_q"),
    ("mp1", "MP1, all fingers", "detector"),
]

# the share of the noise power that the plan asks of MN1 and MN2
PAIR_AIM_PCT = 50.0

SPOT_FREQUENCIES = [("100hz", 100.0), ("1khz", 1e3), ("10khz", 1e4), ("50khz", 5e4)]


class NoiseError(Exception):
    pass


def read_entries(text):
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = ENTRY.fullmatch(line.strip())
        if not match:
            raise NoiseError(f"unparsed line {number} of the noise summary: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise value {value} of {match.group(1)} is not a finite rms value")
        entries[match.group(1)] = value
    return entries


def device_totals(entries):
    """Integrated rms output noise of each device, without its generators.

    ngspice names a device's total onoise_total.m.<path>.<model> or
    onoise_total_r.<path> and each generator inside it that name with
    .<generator> or _<generator> after it."""
    if TOTAL not in entries:
        raise NoiseError(f"no {TOTAL} in the noise summary")
    names = {}
    for name, value in entries.items():
        if name.startswith(TOTAL) and name != TOTAL:
            device = name[len(TOTAL):]
            if device[0] not in "._":
                raise NoiseError(f"unexpected noise entry {name!r}")
            names[device[1:]] = value
    devices = {}
    for name, value in names.items():
        parents = {name.rsplit(separator, 1)[0] for separator in "._" if separator in name}
        if not parents & names.keys():
            devices[name] = value
    if not devices:
        raise NoiseError("no device noise in the summary (was .noise run with a summary interval?)")
    return entries[TOTAL], devices


def statements(text):
    joined = []
    control = False
    for line in text.splitlines():
        stripped = re.sub(r"\s\$.*", "", line).strip()
        keyword = stripped.split()[0].lower() if stripped else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    ports = None
    instances = []
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif ports is not None and keyword == ".ends":
            return ports, instances
        elif ports is not None and not keyword.startswith("."):
            instances.append(words)
    raise NoiseError(f"no subcircuit {name} in the netlist")


def instance_nets(words):
    """Nets and model of one instance line; an X line ends its nets with the model."""
    values = [index for index, word in enumerate(words) if "=" in word]
    end = values[0] if values else len(words)
    if words[0][0].lower() == "x":
        return [net.lower() for net in words[1:end - 1]], words[end - 1].lower()
    return [net.lower() for net in words[1:3]], words[0][0].lower()


def is_fet(model):
    return "fet" in model


def is_resistor(model):
    return "res" in model or model == "r"


def diffusions(nets):
    return {nets[0], nets[2]} if len(nets) >= 4 else set()


def cell_devices(text, name):
    ports, instances = subcircuit(text, name)
    devices = {}
    for words in instances:
        devices[words[0].lower()] = instance_nets(words)
    return ports, devices


def resistor_chain(devices, ports, start):
    """Resistors reached from the nets in start through nets that are not ports."""
    resistors = {name: set(nets[:2]) for name, (nets, model) in devices.items() if is_resistor(model)}
    reached = set(start) - set(ports)
    chain = set()
    while True:
        more = {name for name, ends in resistors.items() if name not in chain and ends & reached}
        if not more:
            return chain
        chain |= more
        reached |= set().union(*(resistors[name] for name in more)) - set(ports)


def detector_roles(cells_text):
    """Instance name of each detector device mapped to pair, rd or load, by
    connectivity, so that the extracted netlist's numbered devices map too,
    and the instances that make up MP1."""
    ports, devices = cell_devices(cells_text, "detector")

    first = {name for name, (nets, model) in devices.items() if is_fet(model) and "src" in diffusions(nets)}
    if not first:
        raise NoiseError("no detector transistor on SRC in the netlist")
    inner = set().union(*(diffusions(devices[name][0]) for name in first)) - {"src"}
    second = {name for name, (nets, model) in devices.items()
              if is_fet(model) and name not in first and diffusions(nets) & inner}
    if not second:
        raise NoiseError("no cascode transistor on MN1's drain in the netlist")

    chain = {name for name, (nets, model) in devices.items() if is_resistor(model) and "det_out" in nets[:2]}
    if not chain:
        raise NoiseError("no resistor on DET_OUT in the detector netlist")
    chain |= resistor_chain(devices, ports, set().union(*(set(devices[name][0][:2]) for name in chain)))

    # MP1 is every PMOS finger on the source of the PMOS cascode on DET_OUT,
    # its own source on VDD directly or through source resistors
    cascode = {name for name, (nets, model) in devices.items()
               if "pfet" in model and "det_out" in diffusions(nets)}
    if not cascode:
        raise NoiseError("no PMOS cascode on DET_OUT in the detector netlist")
    load_node = set().union(*(diffusions(devices[name][0]) for name in cascode)) - {"det_out", "vdd"}
    mp1 = {name for name, (nets, model) in devices.items()
           if "pfet" in model and name not in cascode and diffusions(nets) & load_node}
    if not mp1:
        raise NoiseError("no PMOS on the load cascode's source (MP1) in the detector netlist")
    for name in mp1:
        source = diffusions(devices[name][0]) - load_node
        degeneration = resistor_chain(devices, ports, source)
        ends = set().union(set(), *(set(devices[resistor][0][:2]) for resistor in degeneration))
        if source != {"vdd"} and "vdd" not in ends:
            raise NoiseError(f"MP1's finger {name} in the detector netlist does not reach VDD")

    roles = {name: "load" for name in devices}
    roles.update({name: "pair" for name in first | second})
    roles.update({name: "rd" for name in chain})
    return roles, mp1


def mirror_devices(cells_text, cell):
    """Every NMOS of a gm cell, whose input pair and tail are PMOS, and the
    resistors in series with their sources."""
    ports, devices = cell_devices(cells_text, cell)
    nmos = {name for name, (nets, model) in devices.items() if "nfet" in model}
    diodes = {name for name in nmos if devices[name][0][0] == devices[name][0][1]}
    if not diodes:
        raise NoiseError(f"no diode-connected NMOS (the mirror's input) in {cell}")
    sources = {devices[name][0][2] for name in nmos}
    return nmos | resistor_chain(devices, ports, sources)


def hierarchy(*texts):
    """Subcircuits and top-level instances of the simulated netlist."""
    subcircuits, top, current = {}, [], None
    for text in texts:
        for statement in statements(text):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                continue
            elif current:
                subcircuits[current].append(words)
            else:
                top.append(words)
    return subcircuits, top


def locate(device, subcircuits, top):
    """The innermost subcircuit of the netlist that holds a noise device and
    the device's instance name there (None and the name at the top level)."""
    path = device.split(".")
    path = path[1:] if len(path) > 1 else path
    scope, cell = top, None
    for name in path:
        words = next((words for words in scope if words[0].lower() == name), None)
        if words is None:
            raise NoiseError(f"noise device {device}: no instance {name} in "
                             f"{cell or 'the top level'} of the netlist")
        model = instance_nets(words)[1]
        if words[0][0].lower() != "x" or model not in subcircuits:
            return cell, name
        scope, cell = subcircuits[model], model
    raise NoiseError(f"noise device {device} ends on a subcircuit")


def block_of(device, roles):
    path = device.split(".")
    if len(path) == 1:
        return "match"
    path = path[1:]
    if path[0] != "xdut" or len(path) < 3:
        raise NoiseError(f"noise device {device} is outside the front end")
    if path[1] == "xdet":
        if path[2] not in roles:
            raise NoiseError(f"noise device {device} is not in the detector netlist")
        return roles[path[2]]
    if path[1] in TOP_BLOCKS:
        return TOP_BLOCKS[path[1]]
    raise NoiseError(f"noise device {device} belongs to no block")


def block_noise(entries, cells_text, deck_text):
    """Noise power by block and by device group; every device must have its
    instance in the netlist and a block."""
    total, devices = device_totals(entries)
    roles, mp1 = detector_roles(cells_text)
    members = {"detector": mp1}
    for stem, _, cell in GROUPS:
        if cell != "detector":
            members[cell] = mirror_devices(cells_text, cell)
    group_of_cell = {cell: stem for stem, _, cell in GROUPS}
    subcircuits, top = hierarchy(deck_text, cells_text)

    power = {stem: 0.0 for stem, _ in BLOCKS}
    groups = {stem: 0.0 for stem, _, _ in GROUPS}
    counts = {stem: 0 for stem, _, _ in GROUPS}
    for device, value in devices.items():
        power[block_of(device, roles)] += value ** 2
        cell, instance = locate(device, subcircuits, top)
        if cell in group_of_cell and instance in members[cell]:
            groups[group_of_cell[cell]] += value ** 2
            counts[group_of_cell[cell]] += 1
    empty = [stem for stem, count in counts.items() if count == 0]
    if empty:
        raise NoiseError(f"no noise device in the group {', '.join(empty)}")
    return total, power, groups


def spot_densities(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", "density"]:
        raise NoiseError(f"{DENSITY_FILE} does not start with the columns frequency, density")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise NoiseError(f"{DENSITY_FILE} is garbled ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)) \
            or np.any(data <= 0):
        raise NoiseError(f"{DENSITY_FILE} is garbled (ragged, empty or non-positive values)")
    frequency, density = data.T
    spots = []
    for stem, at in SPOT_FREQUENCIES:
        if not frequency[0] <= at <= frequency[-1]:
            raise NoiseError(f"{at:g} Hz is outside the noise sweep")
        value = 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density))
        spots.append((f"density_{stem}_nv", value))
    return spots


def figures(folder):
    folder = Path(folder)
    texts = {}
    for name in (DEVICES_FILE, DENSITY_FILE, CELLS_FILE, DECK_FILE):
        path = folder / name
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
        texts[name] = path.read_text(errors="replace")
    total, power, groups = block_noise(read_entries(texts[DEVICES_FILE]), texts[CELLS_FILE],
                                       texts[DECK_FILE])
    summed = sum(power.values())
    lines = []
    for stem, _ in BLOCKS:
        lines.append((f"{stem}_uv", math.sqrt(power[stem]) * 1e6))
        lines.append((f"{stem}_pct", 100 * power[stem] / summed))
    for stem, _, _ in GROUPS:
        lines.append((f"{stem}_uv", math.sqrt(groups[stem]) * 1e6))
        lines.append((f"{stem}_pct", 100 * groups[stem] / summed))
    lines.append(("blocks_uv", math.sqrt(summed) * 1e6))
    lines.append(("blocks_over_total", math.sqrt(summed) / total))
    return lines + spot_densities(texts[DENSITY_FILE])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_blocks: error: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 1
    try:
        lines = figures(folder)
    except NoiseError as error:
        print(f"noise_blocks: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
