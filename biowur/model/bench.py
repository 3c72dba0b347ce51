"""The model's two command benches: the eight-bit pattern and the agreement
with a whole-chain transient and .noise on transistors."""

import numpy as np

from . import characterise, transistors
from .chain import Chain, envelope, marks_of
from .decode import decode, window_margins

PATTERN = [1, 0, 0, 1, 1, 1, 0, 1]
BIT_TIME = 10e-6
LEAD_IN = 2e-6
PATTERN_DBM = -36.0
STEP = 10e-9
OFFSET_SIGMAS = {"high": 3.0, "low": -3.0, "none": 0.0}
# The weak mark's step at BQ_OUT is MN1's current times the biquad's gain,
# whose spread over mismatch samples the step_spread row holds to a sigma of
# 5 %, so at 3 sigma the step is 15 % off either way. Every step is decoded
# with every offset.
STEP_ERROR = 0.15
STEP_SCALES = {"small": 1 - STEP_ERROR, "nominal": 1.0, "large": 1 + STEP_ERROR}
# the comparator sees BQ_OUT's whole band, so the model's noise is held to
# .noise above the specification's band as well as in it
NOISE_BANDS = {"band": (1e3, 90e3), "mid": (90e3, 1e6), "high": (1e6, 10e6)}
WHOLE_BAND = (1.0, 10e6)


def pattern_record(chain, pdbm, offsets, bits=PATTERN, bit_time=BIT_TIME, lead_in=LEAD_IN, grid=None,
                   scales=1.0):
    """The pattern and a trailing space, for a batch of offsets and step scales."""
    end = lead_in + (len(bits) + 1) * bit_time
    marks = marks_of(bits, bit_time, lead_in)
    time = np.arange(0.0, end + STEP / 2, STEP) if grid is None else grid(end, marks)
    return chain.simulate(time, envelope(time, marks), pdbm, offsets, scales)


def pattern_cases(chain):
    """Names, offsets (V) and step scales of every combination."""
    names, offsets, scales = [], [], []
    for step_name, scale in STEP_SCALES.items():
        for offset_name, sigmas in OFFSET_SIGMAS.items():
            names.append(f"{step_name}_{offset_name}")
            offsets.append(sigmas * chain.sigma)
            scales.append(scale)
    return names, np.array(offsets), np.array(scales)


def score(chain, record, bits=PATTERN, bit_time=BIT_TIME, lead_in=LEAD_IN):
    """Bit errors and the smallest window margin of each record in a batch."""
    errors, margins = [], []
    for column in range(record.wake.shape[1]):
        decoded = decode(record.time, record.wake[:, column] > 0.5, bits, bit_time, lead_in)
        errors.append(decoded.errors)
        margin = window_margins(record.time, record.comparator_input[:, column], bits, bit_time,
                                lead_in, chain.comparator.rise_trip, chain.comparator.fall_trip)
        margins.append(float(np.min(margin)))
    return errors, margins


def worst(errors, margins):
    """The most bit errors and the smallest window margin of a set of runs."""
    return max(errors), min(margins)


def shortest(longest_marks):
    """The corner whose longest supported mark is shortest, and that mark."""
    corner = min(longest_marks, key=longest_marks.get)
    return corner, longest_marks[corner]


def edge_delays(time, high, start, end):
    """WAKE's rise after a mark starts and its fall after it ends (s)."""
    rising = np.nonzero(high & (time >= start))[0]
    if len(rising) == 0:
        return float("nan"), float("nan")
    falling = np.nonzero(~high & (time >= end))[0]
    rise = time[rising[0]] - start
    fall = time[falling[0]] - end if len(falling) else float("nan")
    return rise, fall


def pattern(setup):
    parameters = characterise.characterise(setup)
    chain = Chain(parameters)
    names, offsets, scales = pattern_cases(chain)
    record = pattern_record(chain, PATTERN_DBM, offsets, scales=scales)
    errors, margins = score(chain, record)
    most, least = worst(errors, margins)
    figures = {"bit_errors": most, "margin_mv": least * 1e3}
    for name, count, margin in zip(names, errors, margins):
        figures[f"bit_errors_{name}"] = count
        figures[f"margin_{name}_mv"] = margin * 1e3
    figures["sigma_mv"] = chain.sigma * 1e3
    figures["noise_uv"] = chain.noise.rms(*characterise.NOISE_BAND) * 1e6
    figures["id_na"] = parameters["id"] * 1e9
    figures["source_mv"] = float(chain.match.source_amplitude(np.array([PATTERN_DBM]))[0]) * 1e3
    figures["bq_clamp_mv"] = chain.biquad.clamp * 1e3
    return figures


def agreement(setup):
    """Conversion gain at -40 dBm and WAKE's timing at -36 dBm, from the
    model and from the transistors in one transient, and the model's noise
    against the transistors' .noise."""
    parameters = characterise.characterise(setup, offsets=False)
    chain = Chain(parameters)
    swing, table = transistors.run(setup)
    time, wake, bq_out = table[:, 0], table[:, 1], table[:, 2]
    vdd = table[-1, 4]

    gain_mark, timing_mark = transistors.MARKS
    grid = np.arange(0.0, transistors.END + STEP / 2, STEP)
    reference = timing_mark[2]
    level = sum(envelope(grid, [(start, end)]) * 10 ** ((pdbm - reference) / 20)
                for start, end, pdbm in transistors.MARKS)
    record = chain.simulate(grid, level, reference)

    def swing_of(t, value):
        mark = (t >= gain_mark[0]) & (t <= gain_mark[1])
        space = (t >= gain_mark[1]) & (t <= timing_mark[0])
        return np.max(value[mark]) - np.min(value[space])

    matched = float(chain.match.matched_amplitude(gain_mark[2]))
    model_swing = swing_of(grid, record.bq_out[:, 0])
    gain_model = 20 * np.log10(model_swing / matched)
    gain_transistor = 20 * np.log10(swing / matched)

    model_rise, model_fall = edge_delays(grid, record.wake[:, 0] > 0.5, *timing_mark[:2])
    rise, fall = edge_delays(time, wake > vdd / 2, *timing_mark[:2])
    figures = {
        "gain_model_db": gain_model,
        "gain_transistor_db": gain_transistor,
        "error_db": abs(gain_model - gain_transistor),
        "swing_model_mv": model_swing * 1e3,
        "swing_transistor_mv": swing * 1e3,
        "rise_model_us": model_rise * 1e6,
        "rise_transistor_us": rise * 1e6,
        "fall_model_us": model_fall * 1e6,
        "fall_transistor_us": fall * 1e6,
        "rise_error_us": (model_rise - rise) * 1e6,
        "fall_error_us": (model_fall - fall) * 1e6,
    }
    figures["timing_error_us"] = max(abs(figures["rise_error_us"]), abs(figures["fall_error_us"]))

    # the -36 dBm mark's swing, a second point of the gain curve
    def strong_swing(t, value):
        mark = (t >= timing_mark[0]) & (t <= timing_mark[1])
        return np.max(value[mark]) - np.min(value[t >= timing_mark[1]])

    figures["swing_36_model_mv"] = strong_swing(grid, record.bq_out[:, 0]) * 1e3
    figures["swing_36_transistor_mv"] = strong_swing(time, bq_out) * 1e3
    figures.update(noise_agreement(chain, *transistors.noise(setup)))
    return figures


def noise_agreement(chain, frequency, density):
    """The model's noise power at BQ_OUT over that of the transistors' .noise
    in each band, and both rms figures over the whole sweep."""
    figures = {}
    for name, (low, high) in NOISE_BANDS.items():
        measured = chain.noise.power(low, high, frequency=frequency, density=density)
        figures[f"noise_{name}_ratio"] = chain.noise.power(low, high, measured=False) / measured
    low, high = WHOLE_BAND
    figures["noise_wide_model_uv"] = np.sqrt(chain.noise.power(low, high, measured=False)) * 1e6
    figures["noise_wide_transistor_uv"] = np.sqrt(chain.noise.power(
        low, high, frequency=frequency, density=density)) * 1e6
    return figures
