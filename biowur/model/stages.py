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


class Surface:
    """A cell's measured output current against its input (x) and, where it
    was swept, its output voltage (levels), on uniform grids. Beyond the
    sweeps it holds its edge values, as the cell clips."""

    def __init__(self, x, current, levels=None):
        self.x = np.asarray(x, dtype=float)
        current = np.asarray(current, dtype=float)
        if np.any(np.diff(self.x) <= 0):
            raise ValueError("transfer input is not increasing")
        if levels is None:
            self.levels = np.array([0.0, 1.0])
            self.current = np.stack([current, current])
        else:
            self.levels = np.asarray(levels, dtype=float)
            self.current = current.reshape(len(self.levels), len(self.x))
            if len(self.levels) < 2 or np.any(np.diff(self.levels) <= 0):
                raise ValueError("output levels are not increasing")
        self.x_step = (self.x[-1] - self.x[0]) / (len(self.x) - 1)
        self.level_step = (self.levels[-1] - self.levels[0]) / (len(self.levels) - 1)
        if not (np.allclose(np.diff(self.x), self.x_step, rtol=1e-3)
                and np.allclose(np.diff(self.levels), self.level_step, rtol=1e-3)):
            raise ValueError("cell sweep is not on a uniform grid")

    def _cell(self, x, level):
        x = np.asarray(x, dtype=float)
        level = np.asarray(level, dtype=float)
        across = np.clip((x - self.x[0]) / self.x_step, 0, len(self.x) - 1)
        up = np.clip((level - self.levels[0]) / self.level_step, 0, len(self.levels) - 1)
        column = np.minimum(across.astype(int), len(self.x) - 2)
        row = np.minimum(up.astype(int), len(self.levels) - 2)
        return column, row, across - column, up - row

    def evaluate(self, x, level):
        """Current and its slopes against x and against the output level."""
        column, row, fx, fy = self._cell(x, level)
        grid = self.current
        low_left, low_right = grid[row, column], grid[row, column + 1]
        high_left, high_right = grid[row + 1, column], grid[row + 1, column + 1]
        low = low_left + fx * (low_right - low_left)
        high = high_left + fx * (high_right - high_left)
        value = low + fy * (high - low)
        slope_x = ((1 - fy) * (low_right - low_left) + fy * (high_right - high_left)) / self.x_step
        slope_level = (high - low) / self.level_step
        return value, slope_x, slope_level

    def __call__(self, x, level):
        return self.evaluate(x, level)[0]

    def at(self, level):
        """The transfer against x at one output level."""
        return Transfer(self.x, self(self.x, np.full_like(self.x, level)))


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

        C1 dBQ/dt = i_in + i_q - g_o (BQ - BQ_idle)
        tau_in di_in/dt = f_in(REF - IN, BQ) - i_in
        i_q = (f_q(V2 - BQ, BQ) + m) / 2,  tau dm/dt = f_q(V2 - BQ, BQ) - m
        C2 dV2/dt = f_a(REF - BQ)

    f are the cells' measured DC currents, those of gm_in and gm_q against
    BQ_OUT as well, so the chain clips and compresses where they do. All of
    gm_in's signal and half of gm_q's come through the cells' mirrors, whose
    poles (tau_in, tau) are low enough to shape the upper edge and to delay
    BQ_OUT by about a tenth of a microsecond. C1, C2, both poles and the
    conductance at BQ_OUT are fitted to the measured AC response, in small
    signal

        BQ / (REF - IN) = g_in / (1 + s tau_in)
                          / (s C1 + g_out + g_q q(s) (1 + g_a / (s C2))),
        q(s) = (1 + 1 / (1 + s tau)) / 2,

    where g_out is all the conductance at BQ_OUT and g_o what remains of it
    beyond the cells' own slopes against BQ_OUT. Without a measured response the poles are left out and the
    others follow from the peak gain and band edges.

    Both mirrors run in weak inversion, so a pole moves inversely with the
    current in its diode. gm_in's diode carries its fixed source's current
    less the output, gm_q's half its tail less half the output. With those
    currents given (mirrors), tau_in and tau are their values at idle and
    scale with the diode current in time; a strong mark starves gm_in's
    diode, so its output lags further on the way back."""

    def __init__(self, cells, peak, low_edge, high_edge, ref, idle, response=None, mirrors=None):
        self.input = self._surface(cells["gm_in"])
        self.damping = self._surface(cells["gm_q"])
        self.integrator = Transfer(*cells["gm"][:2])
        self.ref = ref
        self.idle = idle
        _, g_in, in_level = self.input.evaluate(0.0, idle)
        _, g_q, q_level = self.damping.evaluate(0.0, idle)
        self.g_in, self.g_q = float(g_in), float(g_q)
        self.g_a = float(self.integrator.slope(0.0))
        self.cells_conductance = -float(in_level + q_level)
        total = max(self.g_in / peak - self.g_q, self.cells_conductance)
        c1 = (self.g_q + total) / (2 * np.pi * (high_edge - low_edge))
        c2 = self.g_q * self.g_a / (c1 * (2 * np.pi) ** 2 * low_edge * high_edge)
        self.c1, self.c2, self.g_total, self.tau, self.tau_in = c1, c2, total, 0.0, 0.0
        self.fit_error = float("nan")
        if response is not None:
            self.c1, self.c2, self.g_total, self.tau, self.tau_in = self._fit(
                *response, low_edge, high_edge)
        # the cells' slope against BQ_OUT is read across a 50 mV grid step and
        # can exceed the response's conductance, so g_o may be negative. It
        # mends that chord's slope near idle only, and is held beyond one grid
        # step, where the cells' measured currents take over; carried on
        # linearly it moved BQ_OUT at the clamp by 5 to 7 mV.
        self.output_conductance = self.g_total - self.cells_conductance
        self.residual_reach = min(self.input.level_step, self.damping.level_step)

        # diode currents as (offset, slope) on the cell's output current
        self.diodes = None
        if mirrors is not None:
            source_in, tail_q = mirrors
            self.diodes = ((source_in, -1.0), (tail_q / 2, -0.5))
            drive_idle = float(self.input(0.0, idle))
            mirror_idle = float(self.damping(self.idle_v2() - idle, idle))
            self.diode_idle = (self._diode(0, drive_idle), self._diode(1, mirror_idle))

    def _diode(self, index, output):
        offset, slope = self.diodes[index]
        return np.maximum(offset + slope * output, 0.05 * offset)

    def poles(self, drive, mirror):
        """tau_in and tau at the mirrors' present output currents."""
        if self.diodes is None:
            return self.tau_in, self.tau
        return (self.tau_in * self.diode_idle[0] / self._diode(0, drive),
                self.tau * self.diode_idle[1] / self._diode(1, mirror))

    @staticmethod
    def _surface(cell):
        if len(cell) == 3:
            x, levels, current = cell
            return Surface(x, current, levels)
        x, current = cell
        return Surface(x, current)

    def transfer(self, frequency, *values):
        """Small-signal BQ_OUT over REF - IN, with the fitted parameters
        unless values gives C1, C2, g_out, tau and tau_in."""
        c1, c2, g_total, tau, tau_in = values or (self.c1, self.c2, self.g_total, self.tau,
                                                  self.tau_in)
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.g_in / (1 + s * tau_in) * self._impedance(s, c1, c2, g_total, tau)

    def _impedance(self, s, c1, c2, g_total, tau):
        mirror = (1 + 1 / (1 + s * tau)) / 2
        return 1 / (s * c1 + g_total + self.g_q * mirror * (1 + self.g_a / (s * c2)))

    def output_impedance(self, frequency):
        """BQ_OUT over a current injected at BQ_OUT, as a cell's own noise enters."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self._impedance(s, self.c1, self.c2, self.g_total, self.tau)

    def reference_transfer(self, frequency):
        """BQ_OUT over a voltage at the integrator's REF input: the loop holds
        BQ_OUT to REF below the lower edge and lets go above it."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        mirror = (1 + 1 / (1 + s * self.tau)) / 2
        return self.g_q * mirror * self.g_a / (s * self.c2) * self.output_impedance(frequency)

    def _fit(self, frequency, magnitude, low_edge, high_edge, iterations=60):
        """Levenberg-Marquardt on the log magnitude from a fifth of the lower
        edge to ten times the upper, in the log of each parameter."""
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.asarray(magnitude, dtype=float)
        band = (frequency >= low_edge / 5) & (frequency <= high_edge * 10)
        frequency, target = frequency[band], np.log(magnitude[band])
        start = [self.c1, self.c2, self.g_total, 1 / (2 * np.pi * 2 * high_edge),
                 1 / (2 * np.pi * 10 * high_edge)]
        point = np.log(start)

        def residual(values):
            return np.log(np.abs(self.transfer(frequency, *np.exp(values)))) - target

        error = residual(point)
        damping = 1e-2
        for _ in range(iterations):
            jacobian = np.empty((len(error), len(point)))
            for index in range(len(point)):
                shifted = point.copy()
                shifted[index] += 1e-6
                jacobian[:, index] = (residual(shifted) - error) / 1e-6
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ error
            while True:
                trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
                trial_error = residual(trial)
                if np.sum(trial_error ** 2) < np.sum(error ** 2):
                    point, error = trial, trial_error
                    damping = max(damping / 3, 1e-9)
                    break
                damping *= 4
                if damping > 1e9:
                    break
            if damping > 1e9 or np.max(np.abs(gradient)) < 1e-12:
                break
        self.fit_error = float(np.max(np.abs(error)))
        return tuple(float(value) for value in np.exp(point))

    def residual(self, bq_out):
        """Current that g_o draws at BQ_OUT and its slope."""
        excursion = bq_out - self.idle
        reach = self.residual_reach
        inside = np.abs(excursion) < reach
        return (self.output_conductance * np.clip(excursion, -reach, reach),
                np.where(inside, self.output_conductance, 0.0))

    def idle_v2(self):
        """V2 at which gm_q balances gm_in's idle current."""
        idle_input = float(self.input(0.0, self.idle))
        damping = self.damping.at(self.idle)
        return self.idle + float(np.interp(-idle_input, damping.y, damping.x))

    def step(self, bq_out, v2, drive, mirror, det_out, step):
        """One time step by backward Euler: BQ_OUT implicit in its own
        conductances, then the mirrors' currents and V2."""
        difference = v2 - bq_out
        target, _, target_level = self.input.evaluate(self.ref - det_out, bq_out)
        damping, damping_x, damping_level = self.damping.evaluate(difference, bq_out)
        tau_in, tau = self.poles(drive, mirror)
        lag_in = step / (tau_in + step)
        lag = step / (tau + step)
        share = (1 + lag) / 2
        through_in = drive + lag_in * (target - drive)
        through_q = damping / 2 + (mirror + lag * (damping - mirror)) / 2
        residual, residual_slope = self.residual(bq_out)
        current = through_in + through_q - residual
        conductance = (share * (damping_x - damping_level) - lag_in * target_level
                       + residual_slope)
        bq_out = bq_out + current / (self.c1 / step + np.maximum(conductance, 0.0))
        drive = drive + lag_in * (self.input(self.ref - det_out, bq_out) - drive)
        mirror = mirror + lag * (self.damping(v2 - bq_out, bq_out) - mirror)
        v2 = v2 + step * self.integrator(self.ref - bq_out) / self.c2
        return bq_out, v2, drive, mirror

    @property
    def clamp(self):
        """Highest BQ_OUT above V2 at idle: gm_in saturated against gm_q."""
        highest = float(self.input.at(self.idle).saturated[1])
        damping = self.damping.at(self.idle)
        return -float(np.interp(-highest, damping.y, damping.x))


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
    """BQ_OUT's noise density as white and flicker parts of three sources:
    a current at DET_OUT shaped by the whole chain (MN1, MN2 and the load), a
    current at BQ_OUT shaped by the biquad's output impedance (gm_in's and
    gm_q's mirrors) and a voltage at the integrator's reference, which BQ_OUT
    follows below the lower edge (gm_a and VREF):

        S(f) = sum over sources of (S_w + S_f / f) |H(f)|^2

    The six densities are a least-squares fit of the relative error, none
    negative, over the whole of the measured sweep. One current at DET_OUT
    alone cannot follow the density above the detector's upper edge, where
    the biquad's own noise falls only as 1/f."""

    def __init__(self, frequency, density, shapes):
        self.frequency = np.asarray(frequency, dtype=float)
        self.density = np.asarray(density, dtype=float)
        if np.any(self.density <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise ValueError("noise density is not a positive sweep in frequency")
        self.shapes = dict(shapes)
        power = self.density ** 2
        basis = self._basis(self.frequency) / power[:, None]
        scale = np.linalg.norm(basis, axis=0)
        if np.any(scale == 0) or not np.all(np.isfinite(scale)):
            raise ValueError("a noise source has no gain to BQ_OUT over the sweep")
        self.coefficients = nonnegative_least_squares(basis / scale, np.ones_like(power)) / scale

    def _basis(self, frequency):
        columns = []
        for shape in self.shapes.values():
            gain = np.abs(shape(frequency)) ** 2
            columns += [gain, gain / frequency]
        return np.stack(columns, axis=1)

    @property
    def sources(self):
        """(white, flicker at 1 Hz) of each source, in its own unit squared per Hz."""
        pairs = self.coefficients.reshape(-1, 2)
        return {name: (float(white), float(flicker)) for name, (white, flicker)
                in zip(self.shapes, pairs)}

    def model_density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return np.sqrt(self._basis(frequency) @ self.coefficients)

    def power(self, low, high, measured=True, frequency=None, density=None):
        """Noise power from low to high by the trapezoid rule on the sweep's
        points, measured or modelled; frequency and density give another
        measured sweep."""
        frequency = self.frequency if frequency is None else np.asarray(frequency, dtype=float)
        band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
        if np.count_nonzero(band) < 2:
            raise ValueError(f"noise sweep has no band from {low:g} to {high:g} Hz")
        frequency = frequency[band]
        if measured:
            values = self.density if density is None else np.asarray(density, dtype=float)
            power = values[band] ** 2
        else:
            power = self.model_density(frequency) ** 2
        return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)

    def rms(self, low, high, measured=True):
        return float(np.sqrt(self.power(low, high, measured)))


def nonnegative_least_squares(matrix, target, iterations=100):
    """Lawson and Hanson's active-set solution of min |A x - b| with x >= 0."""
    count = matrix.shape[1]
    active = np.zeros(count, dtype=bool)
    solution = np.zeros(count)
    gradient = matrix.T @ (target - matrix @ solution)
    tolerance = 1e-10 * max(float(np.abs(gradient).max()), 1e-300)
    for _ in range(iterations):
        if active.all() or np.max(np.where(active, -np.inf, gradient)) <= tolerance:
            break
        active[int(np.argmax(np.where(active, -np.inf, gradient)))] = True
        while True:
            trial = np.zeros(count)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if np.all(trial[active] > 0):
                solution = trial
                break
            blocked = active & (trial <= 0)
            reach = solution[blocked] - trial[blocked]
            step = float(np.min(np.where(reach > 0, solution[blocked] / np.maximum(reach, 1e-300), 0.0)))
            solution = solution + step * (trial - solution)
            active &= solution > 0
        gradient = matrix.T @ (target - matrix @ solution)
    return solution
