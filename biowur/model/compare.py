"""The model against the transistors on 10011101: bit by bit, on BQ_OUT's
window margins and mid-bit level and on WAKE's delay after each change of
bit. Each corner and input power is a section of its own in the report."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ..crossings import commit_name
from . import bench, characterise
from .chain import Chain
from .decode import decode, window_margins
from .spice import SimulationError, read_table

COLUMNS = ["time", "wake", "bq_out", "det_out", "vref", "vthr", "vthf", "vdd"]


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no transistor record {path}")
    table = read_table(path, len(COLUMNS), header_lines=1)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def delays(time, high, symbols, bit_time, lead_in):
    result = []
    previous = 0
    for index, bit in enumerate(symbols):
        start = lead_in + index * bit_time
        if bit != previous:
            after = np.nonzero((high == bool(bit)) & (time >= start))[0]
            result.append(time[after[0]] - start if len(after) else np.nan)
        else:
            result.append(np.nan)
        previous = bit
    return result


def mid_bit(time, value, symbols, bit_time, lead_in):
    return [float(np.interp(lead_in + (index + 0.5) * bit_time, time, value))
            for index in range(len(symbols))]


def compare(record, parameters, pdbm=bench.PATTERN_DBM):
    chain = Chain(parameters)
    bits, bit_time, lead_in = bench.PATTERN, bench.BIT_TIME, bench.LEAD_IN
    model = bench.pattern_record(chain, pdbm, 0.0)
    symbols = bits + [0]

    time = record["time"]
    high = record["wake"] > record["vdd"][-1] / 2
    transistor = decode(time, high, bits, bit_time, lead_in)
    transistor_margin = window_margins(time, record["bq_out"], bits, bit_time, lead_in,
                                       record["vthr"][-1], record["vthf"][-1])
    transistor_delay = delays(time, high, symbols, bit_time, lead_in)
    transistor_level = mid_bit(time, record["bq_out"], symbols, bit_time, lead_in)

    model_high = model.wake[:, 0] > 0.5
    decoded = decode(model.time, model_high, bits, bit_time, lead_in)
    model_margin = window_margins(model.time, model.bq_out[:, 0], bits, bit_time, lead_in,
                                  parameters["vthr"], parameters["vthf"])
    model_delay = delays(model.time, model_high, symbols, bit_time, lead_in)
    model_level = mid_bit(model.time, model.bq_out[:, 0], symbols, bit_time, lead_in)

    rows = []
    for index, bit in enumerate(symbols):
        rows.append({
            "symbol": "trailing space" if index == len(bits) else str(index),
            "bit": bit,
            "transistor_ok": index not in transistor.wrong_symbols,
            "model_ok": index not in decoded.wrong_symbols,
            "transistor_margin": float(transistor_margin[index]),
            "model_margin": float(model_margin[index]),
            "transistor_delay": transistor_delay[index],
            "model_delay": model_delay[index],
            "transistor_level": transistor_level[index] - record["vref"][-1],
            "model_level": model_level[index] - parameters["vref"],
        })
    return transistor, decoded, rows


def section_title(corner, pdbm):
    return f"10011101 at {pdbm:g} dBm, {corner}"


def report(transistor, decoded, rows, commit, record_path, corner="tt", pdbm=bench.PATTERN_DBM):
    def us(value):
        return "" if not np.isfinite(value) else f"{value * 1e6:.2f}"

    title = section_title(corner, pdbm)
    lines = [
        title,
        "-" * len(title),
        "",
        f"10011101 at 100 kb/s and {pdbm:g} dBm at {corner}, commit {commit}. The transistor record is",
        f"``{record_path}`` from ``make pattern-transistors`` (whole chain, detector and OTA",
        "extracted, capacitance only, every other block schematic); the model runs on the",
        f"parameters of the sign-off bench ``model_pattern`` at {corner} from the same netlists, with",
        "no offset. Margins are BQ_OUT's distance from the ladder tap that could flip the",
        "window (VTHF for a mark, VTHR for a space), levels are BQ_OUT above VREF at mid-bit,",
        "and delays run from the bit's start to WAKE's crossing of mid-supply.",
        "",
        f"Bit errors: transistors {transistor.errors}, model {decoded.errors}.",
        "",
    ]
    header = ["symbol", "bit", "transistors", "model", "margin T (mV)", "margin M (mV)",
              "level T (mV)", "level M (mV)", "delay T (us)", "delay M (us)"]
    table = [[row["symbol"], str(row["bit"]), "ok" if row["transistor_ok"] else "error",
              "ok" if row["model_ok"] else "error", f"{row['transistor_margin'] * 1e3:.1f}",
              f"{row['model_margin'] * 1e3:.1f}", f"{row['transistor_level'] * 1e3:.1f}",
              f"{row['model_level'] * 1e3:.1f}", us(row["transistor_delay"]), us(row["model_delay"])]
             for row in rows]
    widths = [max(len(item) for item in column) for column in zip(header, *table)]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip() for row in table]
    lines += [rule, ""]
    differences = [row["model_margin"] - row["transistor_margin"] for row in rows]
    levels = [row["model_level"] - row["transistor_level"] for row in rows]
    delay_differences = [row["model_delay"] - row["transistor_delay"] for row in rows
                         if np.isfinite(row["model_delay"]) and np.isfinite(row["transistor_delay"])]
    lines += [f"Model minus transistors: margin {min(differences) * 1e3:.1f} to "
              f"{max(differences) * 1e3:.1f} mV, mid-bit level {min(levels) * 1e3:.1f} to "
              f"{max(levels) * 1e3:.1f} mV, delay {min(delay_differences) * 1e6:.2f} to "
              f"{max(delay_differences) * 1e6:.2f} us.", ""]
    return "\n".join(lines)


HEADING = """.. Generated by make pattern-compare (biowur/model/compare.py); do not edit.

Pattern: model against transistors
==================================

"""


def merge(existing, section, title):
    """The report with the section of this corner and power put in place of
    its earlier run, or added after the others."""
    body = existing[len(HEADING):] if existing.startswith(HEADING) else ""
    parts = re.split(r"(?m)^(?=\S.*\n-+\n)", body)
    sections = [part for part in parts if part.strip()]
    kept = [part if part.endswith("\n") else part + "\n" for part in sections
            if part.splitlines()[0] != title]
    return HEADING + "\n".join(part.rstrip("\n") + "\n" for part in kept + [section])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biowur.model.compare")
    parser.add_argument("record")
    parser.add_argument("parameters")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--power", type=float, default=bench.PATTERN_DBM)
    parser.add_argument("--out", default="doc/pattern_compare.rst")
    args = parser.parse_args(argv)
    try:
        record = read_record(args.record)
        transistor, decoded, rows = compare(record, characterise.load(args.parameters), args.power)
    except (SimulationError, ValueError, KeyError) as problem:
        print(f"pattern compare: {problem}", file=sys.stderr)
        return 1
    text = report(transistor, decoded, rows, commit_name(), args.record, args.corner, args.power)
    out = Path(args.out)
    existing = out.read_text() if out.is_file() else ""
    out.write_text(merge(existing, text, section_title(args.corner, args.power)))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
