"""Writing block decks into the run folder, running ngspice on them and
reading back what they print."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
ROOT = Path(__file__).resolve().parents[2]


class SimulationError(Exception):
    pass


class Setup:
    """The corner's header and cell netlist from signoff's environment."""

    def __init__(self, header, netlist, folder, corner="tt", vdd=1.8):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = vdd
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing simulation input {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_DIR"], os.environ.get("SIGNOFF_CORNER", "tt"),
                   float(os.environ.get("SIGNOFF_VDD", "1.8")))

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch models on and a fixed seed."""
        text = self.header.read_text()
        if ".param MC_MM_SWITCH=0" not in text:
            raise SimulationError(f"{self.header} has no mismatch switch to turn on")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.M)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path


def fill(template, **values):
    """Replace @NAME@ tokens; a token left over is an error."""
    for name, value in values.items():
        template = template.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", template)
    if left:
        raise SimulationError(f"deck template has unfilled {', '.join(sorted(set(left)))}")
    return template


def prelude(setup, header=None):
    return f".include {header or setup.header}\n.include {setup.netlist}\n"


def run_deck(setup, name, text, header=None):
    """Run one deck and return its printed figures; a failed run is an error."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text(f"* {name}\n" + prelude(setup, header) + text)
    log = setup.folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder,
                                stdout=output, stderr=subprocess.STDOUT)
    return read_figures(log, result.returncode)


def read_figures(log, returncode=0):
    log = Path(log)
    if not log.is_file():
        raise SimulationError(f"no simulation output {log}")
    text = log.read_text(errors="replace")
    if returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SimulationError(f"ngspice failed on {log.name} (exit {returncode}): {tail}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) and "reltol" not in line:
            raise SimulationError(f"ngspice reported an error in {log.name}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"garbled figure in {log.name}: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} in {log.name} is {value}")
        figures[name] = number
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_table(path, columns, header_lines=0):
    """A wrdata file: one x column before every vector; all columns are kept.
    header_lines lines of names at the top are skipped."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulation output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if number <= header_lines or not line.strip():
            continue
        try:
            rows.append([float(item) for item in line.split()])
        except ValueError:
            raise SimulationError(f"unparsed line {number} of {path.name}: {line.strip()!r}") from None
    if not rows:
        raise SimulationError(f"{path.name} is empty")
    width = len(rows[0])
    if width != columns or any(len(row) != width for row in rows):
        raise SimulationError(f"{path.name} has rows of {width} columns, expected {columns}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds values that are not finite")
    return table
