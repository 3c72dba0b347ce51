"""The decode rule of the decode benches, for records of any length.

A bit decodes when WAKE holds its value from mid-bit to the bit's end and
crosses exactly once in the bit when the bit differs from the one before.
WAKE must stay low through the lead-in, and the space that follows the last
bit is scored like a bit, so WAKE must be low again after the last mark."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class Decoded:
    symbols: list
    held: list
    crossings: list
    lead_low: bool
    errors: int = field(init=False)

    def __post_init__(self):
        wrong = [not held or crossings != expected
                 for held, crossings, expected in zip(self.held, self.crossings, self.expected)]
        self.errors = sum(wrong) + (0 if self.lead_low else 1)

    @property
    def expected(self):
        before = [0] + self.symbols[:-1]
        return [int(bit != previous) for bit, previous in zip(self.symbols, before)]

    @property
    def wrong_symbols(self):
        return [index for index, (held, crossings, expected)
                in enumerate(zip(self.held, self.crossings, self.expected))
                if not held or crossings != expected]


def decode(time, high, bits, bit_time, lead_in, trailing_space=True):
    """Score a WAKE record; high is WAKE above mid-supply at each time."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(high, dtype=bool)
    symbols = [int(bit) for bit in bits] + ([0] if trailing_space else [])
    end = lead_in + len(symbols) * bit_time
    if time[0] > 0 or time[-1] < end - 1e-12:
        raise ValueError(f"record from {time[0]:g} s to {time[-1]:g} s does not cover 0 to {end:g} s")
    changes = time[1:][high[1:] != high[:-1]]
    lead_low = not np.any(high[time < lead_in]) and not np.any(changes < lead_in)
    held, crossings = [], []
    for index, bit in enumerate(symbols):
        start = lead_in + index * bit_time
        stop = start + bit_time
        window = (time >= start + bit_time / 2) & (time <= stop)
        if not np.any(window):
            raise ValueError(f"record has no sample in the window of symbol {index}")
        held.append(bool(np.all(high[window] == bool(bit))))
        crossings.append(int(np.count_nonzero((changes >= start) & (changes < stop))))
    return Decoded(symbols=symbols, held=held, crossings=crossings, lead_low=lead_low)


def window_margins(time, value, bits, bit_time, lead_in, rise_trip, fall_trip, trailing_space=True):
    """How far the comparator input stays from the threshold that could flip
    WAKE in each window: above the falling trip for a mark, below the rising
    trip for a space (V; negative means the window can flip)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    symbols = [int(bit) for bit in bits] + ([0] if trailing_space else [])
    margins = []
    for index, bit in enumerate(symbols):
        start = lead_in + index * bit_time
        window = (time >= start + bit_time / 2) & (time <= start + bit_time)
        if bit:
            margins.append(np.min(value[window], axis=0) - fall_trip)
        else:
            margins.append(rise_trip - np.max(value[window], axis=0))
    return np.array(margins)


def read_case(path):
    """A WAKE record written as a test input: '# bits', '# bit_us', '# lead_us' and
    '# errors' lines, then rows of time (us) and level (0 or 1), each level
    holding until the next row."""
    path = Path(path)
    header = {}
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(" ")
            header[key] = value.strip()
            continue
        parts = line.split()
        if len(parts) != 2 or parts[1] not in ("0", "1"):
            raise ValueError(f"{path.name} line {number}: expected 'time level', got {line!r}")
        rows.append((float(parts[0]) * 1e-6, int(parts[1])))
    for key in ("bits", "bit_us", "lead_us", "errors"):
        if key not in header:
            raise ValueError(f"{path.name} has no '# {key}' line")
    if not rows:
        raise ValueError(f"{path.name} has no record")
    return header, rows


def sample_case(rows, end, step=10e-9):
    time = np.arange(0.0, end + step / 2, step)
    starts = np.array([row[0] for row in rows])
    levels = np.array([row[1] for row in rows])
    index = np.searchsorted(starts, time, side="right") - 1
    high = np.where(index >= 0, levels[np.maximum(index, 0)], 0).astype(bool)
    return time, high
