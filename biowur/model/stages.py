"""The stages of the chain, each as its equations with parameters that the
block simulations of one corner give (characterise.py)."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 50.0
NEWTON = 4


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def band_poles(low_edge, high_edge):
    """Poles of a second-order bandpass from its -3 dB edges: their sum is
    the bandwidth and their product the centre frequency squared."""
    total = high_edge - low_edge
    product = low_edge * high_edge
    root = math.sqrt(total * total - 4 * product)
    return (total - root) / 2, (total + root) / 2


def slope_at(x, y, at):
    index = int(np.clip(np.searchsorted(x, at), 1, len(x) - 1))
    return (y[index] - y[index - 1]) / (x[index] - x[index - 1])


def zero_of(x, y):
    """Input at which a rising transfer crosses zero."""
    return float(np.interp(0.0, y, x))


class Transfer:
    """A measured monotonic DC transfer, clipped at its ends as the cell clips."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        if np.any(np.diff(self.x) <= 0):
            raise ValueError("transfer input is not increasing")

    def __call__(self, x):
        return np.interp(x, self.x, self.y)

    def slope(self, x):
        return np.interp(x, self.x[1:-1], np.gradient(self.y, self.x)[1:-1])

    @property
    def saturated(self):
        return float(self.y.min()), float(self.y.max())


class Match:
    """Voltage gain from the matched 50 ohm amplitude to SRC at the carrier.
    A large swing makes MN1 draw a carrier current I1(A) of its own, which
    the impedance at SRC turns into a drop: A = gain Vm - |Z| I1(A)."""

    def __init__(self, gain, impedance=0.0, detector=None):
        self.gain = gain
        self.impedance = impedance
        self.detector = detector

    @staticmethod
    def matched_amplitude(pdbm):
        return np.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(pdbm) / 10))

    def source_amplitude(self, pdbm):
        unloaded = self.gain * self.matched_amplitude(pdbm)
        if self.detector is None or self.impedance == 0:
            return unloaded
        low = np.zeros_like(unloaded)
        high = unloaded.copy()
        for _ in range(50):
            middle = (low + high) / 2
            drop = self.impedance * self.detector.carrier_current(middle)
            too_high = middle + drop > unloaded
            high = np.where(too_high, middle, high)
            low = np.where(too_high, low, middle)
        return (low + high) / 2


class Detector:
    """MN1 in weak inversion: a source swing of amplitude A adds
    ID (I0(A/U) - 1) to its drain current. U comes from the rectified current
    of the smallest carrier run, which is the second-order transconductance
    at the carrier (ID / U^2), and the larger runs follow the measured
    current between their amplitudes. Beyond the largest run the cycle
    average of MN1's DC law takes over, scaled to meet it."""

    def __init__(self, current, source, drain, rf_amplitude, rf_rectified):
        self.current = current
        self.source = np.asarray(source, dtype=float)
        change = np.asarray(drain, dtype=float)
        self.change = change - np.interp(0.0, self.source, change)
        step = self.source[1] - self.source[0]
        at = int(np.argmin(np.abs(self.source)))
        self.gm1 = -(self.change[at + 1] - self.change[at - 1]) / (2 * step)
        self.gm2 = (self.change[at + 1] - 2 * self.change[at] + self.change[at - 1]) / step ** 2
        # beyond the sweep's positive end MN1 is off and its change holds
        self.reach = -self.source[0]
        phase = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        self._sine = np.sin(phase)

        self.rf_amplitude = np.asarray(rf_amplitude, dtype=float)
        self.rf_rectified = np.asarray(rf_rectified, dtype=float)
        if np.any(self.rf_rectified <= 0) or np.any(np.diff(self.rf_rectified) <= 0):
            raise ValueError("rectified current does not grow with the carrier's amplitude")
        ratio = self.rf_rectified[0] / current
        low, high = 1e-4, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            if np.i0(self.rf_amplitude[0] / middle) - 1 > ratio:
                low = middle
            else:
                high = middle
        self.slope_voltage = (low + high) / 2
        self.dc_scale = self.rf_rectified[-1] / float(self.cycle_average(self.rf_amplitude[-1:])[0])

    def exponential(self, amplitude):
        return self.current * (np.i0(np.asarray(amplitude) / self.slope_voltage) - 1)

    def cycle_average(self, amplitude):
        amplitude = np.minimum(np.atleast_1d(amplitude), self.reach)
        swing = amplitude[..., None] * self._sine
        return np.interp(swing, self.source, self.change).mean(axis=-1)

    def carrier_current(self, amplitude):
        """Amplitude of the carrier component of MN1's current for a swing A."""
        amplitude = np.minimum(np.atleast_1d(amplitude), self.reach)
        swing = amplitude[..., None] * self._sine
        change = np.interp(swing, self.source, self.change)
        return np.abs(2 * (change * self._sine).mean(axis=-1))

    def rectified(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        flat = np.maximum(amplitude.ravel(), 1e-9)
        between = np.exp(np.interp(np.log(flat), np.log(self.rf_amplitude), np.log(self.rf_rectified)))
        small = self.exponential(flat)
        large = self.dc_scale * self.cycle_average(flat)
        result = np.where(flat < self.rf_amplitude[0], small,
                          np.where(flat > self.rf_amplitude[-1], large, between))
        return np.where(amplitude.ravel() > 0, result, 0.0).reshape(amplitude.shape)


class DetectorOutput:
    """DET_OUT: the load's static curve (Rd, the PMOS load and the clamp from
    VDD), CL from the upper band edge, and the loop, which integrates
    DET_OUT - VREF through the OTA onto Cf and so moves MN1's current."""

    def __init__(self, sink, voltage, low_edge, high_edge, ota_input, ota_current, idle):
        order = np.argsort(voltage)
        self.voltage = np.asarray(voltage, dtype=float)[order]
        self.sink = np.asarray(sink, dtype=float)[order]
        self.idle = idle
        self.sink_idle = float(np.interp(idle, self.voltage, self.sink))
        self.resistance = -1 / slope_at(self.voltage, self.sink, idle)
        self.low_pole, self.high_pole = band_poles(low_edge, high_edge)
        self.capacitance = 1 / (2 * np.pi * self.high_pole * self.resistance)
        self.ota = Transfer(ota_input, ota_current)
        self.ota_offset = zero_of(self.ota.x, self.ota.y)
        gain = float(self.ota.slope(self.ota_offset))
        # d(loop current)/dt per ampere of OTA output, so that the linear loop
        # has its measured pole
        self.loop_rate = 2 * np.pi * self.low_pole / (self.resistance * gain)

    def load(self, voltage):
        """Extra current that the load gives when DET_OUT sits at voltage.
        The measured curve ends at the largest current drawn (hundreds of uA,
        with DET_OUT near ground), and below it DET_OUT is held as by a
        junction, at a hundred times the end slope."""
        inside = np.interp(voltage, self.voltage, self.sink)
        below = self.sink[0] + self.floor_slope * (voltage - self.voltage[0])
        return np.where(voltage < self.voltage[0], below, inside) - self.sink_idle

    @property
    def floor_slope(self):
        return 100 * slope_at(self.voltage, self.sink, self.voltage[0])

    def load_slope(self, voltage):
        return np.interp(voltage, self.voltage, np.gradient(self.sink, self.voltage),
                         left=self.floor_slope)

    def step(self, det_out, loop, rectified, vref, step):
        """One time step: DET_OUT by backward Euler, since the load is stiff
        near ground, then the loop's current through the OTA."""
        extra = rectified - loop
        previous = det_out
        for _ in range(NEWTON):
            residual = self.capacitance * (det_out - previous) / step - self.load(det_out) + extra
            det_out = det_out - residual / (self.capacitance / step - self.load_slope(det_out))
        loop = loop - step * self.loop_rate * self.ota(det_out - vref)
        return det_out, loop

    def clamp(self, current):
        """DET_OUT where the load gives back the given extra current."""
        return float(np.interp(current, self.sink[::-1], self.voltage[::-1]))


class Biquad:
    """gm_in drives BQ_OUT on C1 against gm_q, which is both the damping and
    the feedback from the integrator gm_a on C2:

        C1 dBQ/dt = f_in(REF - IN) + f_q(V2 - BQ) - g_o (BQ - BQ_idle)
        C2 dV2/dt = f_a(REF - BQ)

    f are the cells' measured DC transfers, so the chain clips where they do.
    g_o, C1 and C2 follow from the measured peak gain and band edges:
    peak = g_in / (g_q + g_o), bandwidth = (g_q + g_o) / C1 and
    centre squared = g_q g_a / (C1 C2)."""

    def __init__(self, cells, peak, low_edge, high_edge, ref, idle):
        self.input = Transfer(*cells["gm_in"])
        self.damping = Transfer(*cells["gm_q"])
        self.integrator = Transfer(*cells["gm"])
        self.ref = ref
        self.idle = idle
        g_in = float(self.input.slope(0.0))
        g_q = float(self.damping.slope(0.0))
        g_a = float(self.integrator.slope(0.0))
        self.output_conductance = max(g_in / peak - g_q, 0.0)
        self.c1 = (g_q + self.output_conductance) / (2 * np.pi * (high_edge - low_edge))
        self.c2 = g_q * g_a / (self.c1 * (2 * np.pi) ** 2 * low_edge * high_edge)

    def idle_v2(self):
        """V2 at which gm_q balances gm_in's idle current."""
        idle_input = float(self.input(0.0))
        return self.idle + float(np.interp(-idle_input, self.damping.y, self.damping.x))

    def step(self, bq_out, v2, det_out, step):
        """One time step: BQ_OUT implicit in gm_q's own feedback, V2 explicit."""
        difference = v2 - bq_out
        current = (self.input(self.ref - det_out) + self.damping(difference)
                   - self.output_conductance * (bq_out - self.idle))
        bq_out = bq_out + current / (self.c1 / step + self.damping.slope(difference)
                                     + self.output_conductance)
        v2 = v2 + step * self.integrator(self.ref - bq_out) / self.c2
        return bq_out, v2

    @property
    def clamp(self):
        """Highest BQ_OUT above V2: gm_in saturated against gm_q."""
        highest = self.input.saturated[1]
        return -float(np.interp(-highest, self.damping.y, self.damping.x))


class Comparator:
    """Hysteresis between the rising and falling trip points, and a delay that
    falls with overdrive: the output moves once the integral of
    1 / delay(overdrive) since the crossing reaches one, which gives the
    measured delay for a step and follows a ramp."""

    def __init__(self, rise_trip, fall_trip, overdrive, delay_rise, delay_fall):
        self.rise_trip = rise_trip
        self.fall_trip = fall_trip
        self.overdrive = np.asarray(overdrive, dtype=float)
        self.log_overdrive = np.log(self.overdrive)
        self.log_rise = np.log(np.asarray(delay_rise, dtype=float))
        self.log_fall = np.log(np.asarray(delay_fall, dtype=float))

    def _delay(self, overdrive, table):
        overdrive = np.maximum(overdrive, 1e-6)
        log_delay = np.interp(np.log(overdrive), self.log_overdrive, table)
        # below the smallest measured overdrive the delay grows as 1/overdrive
        small = overdrive < self.overdrive[0]
        return np.where(small, np.exp(table[0]) * self.overdrive[0] / overdrive, np.exp(log_delay))

    def step(self, wake, progress, inp, step):
        overdrive = np.where(wake, self.fall_trip - inp, inp - self.rise_trip)
        delay = np.where(wake, self.delay_fall(overdrive), self.delay_rise(overdrive))
        progress = np.where(overdrive > 0, progress + step / delay, 0.0)
        fire = progress >= 1
        return wake ^ fire, np.where(fire, 0.0, progress)

    def delay_rise(self, overdrive):
        return self._delay(overdrive, self.log_rise)

    def delay_fall(self, overdrive):
        return self._delay(overdrive, self.log_fall)


class Noise:
    """BQ_OUT's noise density as white and flicker parts of one current at
    MN1's drain, shaped by the chain: S(f) = (S_w + S_f / f) |Z(f)|^2."""

    def __init__(self, frequency, density, shape):
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
        power = density ** 2
        gain = shape(frequency) ** 2
        weight = 1 / power
        basis = np.stack([gain, gain / frequency], axis=1) * weight[:, None]
        (self.white, self.flicker), *_ = np.linalg.lstsq(basis, power * weight, rcond=None)
        self.frequency = frequency
        self.density = density
        self.shape = shape

    def rms(self, low, high, measured=True):
        band = (self.frequency >= low) & (self.frequency <= high)
        frequency = self.frequency[band]
        if measured:
            power = self.density[band] ** 2
        else:
            power = (self.white + self.flicker / frequency) * self.shape(frequency) ** 2
        return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))

    @property
    def corner(self):
        return self.flicker / self.white if self.white > 0 else float("inf")
