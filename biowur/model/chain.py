"""The whole chain in time: the carrier's envelope in, WAKE out."""

from dataclasses import dataclass

import numpy as np

from .stages import Biquad, Comparator, Detector, DetectorOutput, Match, Noise

EDGE = 10e-9
FINE_STEP = 10e-9
COARSE_STEP = 0.5e-6
SETTLE = 40e-6
GROWTH = 1.02
LEVELS = 101


def marks_of(bits, bit_time, lead_in):
    """(start, end) of each run of ones, so that repeated marks are one mark."""
    marks = []
    start = None
    for index, bit in enumerate(list(bits) + [0]):
        if bit and start is None:
            start = lead_in + index * bit_time
        elif not bit and start is not None:
            marks.append((start, lead_in + index * bit_time))
            start = None
    return marks


def envelope(time, marks):
    """Carrier on (1) during each mark, with 10 ns keying edges."""
    level = np.zeros_like(time)
    for start, end in marks:
        level += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - end) / EDGE, 0, 1)
    return level


def time_grid(end, marks, fine=FINE_STEP, coarse=COARSE_STEP, settle=SETTLE):
    """Fine steps for a while after every keying edge, growing to coarse
    steps where only the slow loop moves."""
    edges = sorted({0.0} | {edge for mark in marks for edge in mark})
    points = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else end
        if stop <= edge:
            continue
        now = edge
        step = fine
        while now < stop:
            points.append(now)
            if now - edge >= settle:
                step = min(step * GROWTH, coarse)
            now += step
    points.append(end)
    return np.array(points)


@dataclass
class Record:
    time: np.ndarray
    det_out: np.ndarray
    bq_out: np.ndarray
    v2: np.ndarray
    wake: np.ndarray
    comparator_input: np.ndarray


class Chain:
    def __init__(self, parameters):
        p = parameters
        self.parameters = p
        self.corner = p.get("corner", "")
        self.vdd = p["vdd"]
        self.vref = p["vref"]
        self.detector = Detector(p["id"], p["law_source"], p["law_drain"], p["rf_amplitude"],
                                 p["rf_rectified"])
        self.match = Match(p["match_gain"], p["source_ohms"], self.detector)
        self.output = DetectorOutput(p["load_current"], p["load_voltage"], p["det_fa"], p["det_fb"],
                                     p["ota_input"], p["ota_current"], p["det_out"])
        cells = {name: (p[f"{name}_input"], p[f"{name}_current"]) for name in ("gm_in", "gm_q", "gm")}
        for name in ("gm_in", "gm_q"):
            if f"{name}_output" in p:
                cells[name] = (p[f"{name}_input"], p[f"{name}_output"], p[f"{name}_current"])
        response = None
        if "bq_ac_frequency" in p:
            response = (p["bq_ac_frequency"], p["bq_ac_magnitude"])
        mirrors = None
        if "gm_in_source" in p and "gm_q_tail" in p:
            mirrors = (p["gm_in_source"], p["gm_q_tail"])
        self.biquad = Biquad(cells, p["bq_peak"], p["bq_fa"], p["bq_fb"], self.vref, p["bq_idle"],
                             response, mirrors)
        self.comparator = Comparator(self.vref + p["rise_trip"], self.vref + p["fall_trip"],
                                     p["overdrive"], p["delay_rise"], p["delay_fall"])
        self.sigma = p.get("offset_sigma")
        self.noise = Noise(p["noise_frequency"], p["noise_density"], {
            "det_out": self.shape, "bq_out": self.biquad.output_impedance,
            "reference": self.biquad.reference_transfer})

    def shape(self, frequency):
        """|BQ_OUT / drain current| of the linear chain."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        out = self.output
        low, high = 2 * np.pi * out.low_pole, 2 * np.pi * out.high_pole
        detector = out.resistance * (s / low) / ((1 + s / low) * (1 + s / high))
        return np.abs(detector * self.biquad.transfer(frequency))

    def idle(self):
        """Operating point of the model: the loop and the integrator at rest."""
        out = self.output
        det_out = self.vref + out.ota_offset
        integrator = self.biquad.integrator
        bq_out = self.vref - float(np.interp(0.0, integrator.y, integrator.x))
        input_current = float(self.biquad.input(self.vref - det_out, bq_out))
        damping = self.biquad.damping.at(bq_out)
        v2 = bq_out + float(np.interp(-input_current, damping.y, damping.x))
        return det_out, bq_out, v2

    def rectified_table(self, pdbm, levels):
        """MN1's rectified current for carrier amplitudes of levels times
        that of pdbm, through the loaded match."""
        power = pdbm[:, None] + 20 * np.log10(np.maximum(levels[None, :], 1e-12))
        current = self.detector.rectified(self.match.source_amplitude(power))
        return np.where(levels[None, :] > 0, current, 0.0)

    def simulate(self, time, level, pdbm, offset=0.0, scale=1.0):
        """Run the chain over a time grid for a batch of input powers (dBm),
        comparator-input offsets (V) and factors on MN1's rectified current.
        level is the carrier's amplitude on that grid relative to that of
        pdbm (1 during a mark)."""
        pdbm, offset, scale = np.broadcast_arrays(np.atleast_1d(np.asarray(pdbm, dtype=float)),
                                                  np.atleast_1d(np.asarray(offset, dtype=float)),
                                                  np.atleast_1d(np.asarray(scale, dtype=float)))
        batch = pdbm.shape
        top = max(float(np.max(level)), 1e-12)
        levels = np.linspace(0.0, top, LEVELS)
        table = self.rectified_table(pdbm.ravel(), levels).reshape(batch + (LEVELS,))
        table = table * scale[..., None]
        position = np.clip(np.asarray(level) / top * (LEVELS - 1), 0, LEVELS - 1)
        below = np.minimum(position.astype(int), LEVELS - 2)
        fraction = position - below
        out, bq, cmp = self.output, self.biquad, self.comparator
        det_out0, bq_out0, v20 = self.idle()
        det_out = np.full(batch, det_out0)
        loop = np.zeros(batch)
        bq_out = np.full(batch, bq_out0)
        v2 = np.full(batch, v20)
        drive = np.full(batch, float(bq.input(self.vref - det_out0, bq_out0)))
        mirror = np.full(batch, float(bq.damping(v20 - bq_out0, bq_out0)))
        wake = np.zeros(batch, dtype=bool)
        progress = np.zeros(batch)
        record = {name: np.empty((len(time),) + batch)
                  for name in ("det_out", "bq_out", "v2", "wake", "comparator_input")}

        def keep(index):
            record["det_out"][index] = det_out
            record["bq_out"][index] = bq_out
            record["v2"][index] = v2
            record["wake"][index] = wake
            record["comparator_input"][index] = bq_out + offset

        keep(0)
        for index in range(1, len(time)):
            step = time[index] - time[index - 1]
            rectified = (table[..., below[index]] * (1 - fraction[index])
                         + table[..., below[index] + 1] * fraction[index])
            det_out, loop = out.step(det_out, loop, rectified, self.vref, step)
            bq_out, v2, drive, mirror = bq.step(bq_out, v2, drive, mirror, det_out, step)
            wake, progress = cmp.step(wake, progress, bq_out + offset, step)
            keep(index)

        return Record(time=time, **record)
