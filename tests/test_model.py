import json
import math
from pathlib import Path

import numpy as np
import pytest

from biowur.model import bench, spice
from biowur.model.decode import decode, read_case, sample_case
from biowur.model.stages import Biquad, Comparator, Detector, DetectorOutput, Surface, band_poles

CASES = Path(__file__).parent / "cases"
UT = 0.026
ID = 190e-9


def exponential_detector(slope=UT):
    source = np.arange(-0.4, 0.3001, 0.001)
    drain = ID * np.exp(-source / slope)
    amplitudes = np.array([0.005, 0.01, 0.02, 0.04])
    rectified = ID * (np.i0(amplitudes / slope) - 1)
    return Detector(ID, source, drain, amplitudes, rectified)


def test_square_law_against_i0():
    detector = exponential_detector()
    assert detector.slope_voltage == pytest.approx(UT, rel=1e-6)
    assert detector.gm2 == pytest.approx(ID / UT ** 2, rel=1e-3)
    small = np.array([1e-3, 2e-3])
    assert np.allclose(detector.rectified(small), ID * (small / UT) ** 2 / 4, rtol=1e-3)
    assert np.allclose(detector.cycle_average(np.array([0.03])), ID * (np.i0(0.03 / UT) - 1), rtol=2e-3)


def linear_output(low_edge=1e3, high_edge=1e6, resistance=3.5e6):
    voltage = np.linspace(-0.2, 1.0, 601)
    sink = (0.6 - voltage) / resistance
    gain = 10e-9
    ota_input = np.linspace(-0.5, 0.5, 101)
    return DetectorOutput(sink, voltage, low_edge, high_edge, ota_input, gain * ota_input, 0.6)


def test_high_pass_step_against_its_exponential():
    output = linear_output()
    low, high = band_poles(1e3, 1e6)
    assert output.low_pole == pytest.approx(low) and output.high_pole == pytest.approx(high)
    step = 50e-9
    det_out, loop = np.array([0.6]), np.array([0.0])
    times, values = [], []
    current = 10e-9
    for index in range(1, 12001):
        det_out, loop = output.step(det_out, loop, current, 0.6, step)
        times.append(index * step)
        values.append(0.6 - det_out[0])
    times, values = np.array(times), np.array(values)
    expected = current * output.resistance * np.exp(-2 * np.pi * low * times)
    settled = times > 40 * step
    assert np.allclose(values[settled], expected[settled], rtol=0.02, atol=1e-5)


def linear_cell(gain):
    x = np.linspace(-2, 2, 401)
    return x, gain * x


def test_biquad_step_against_its_analytic_response():
    cells = {"gm_in": linear_cell(300e-9), "gm_q": linear_cell(130e-9), "gm": linear_cell(22e-9)}
    biquad = Biquad(cells, peak=2.2, low_edge=700.0, high_edge=180e3, ref=0.6, idle=0.6)
    step = 2e-9
    drop = 0.01
    bq_out, v2 = 0.6, 0.6
    drive, mirror = float(biquad.input(0.0, 0.6)), float(biquad.damping(0.0, 0.6))
    times, values = [], []
    for index in range(1, 20001):
        bq_out, v2, drive, mirror = biquad.step(bq_out, v2, drive, mirror, 0.6 - drop, step)
        times.append(index * step)
        values.append(bq_out - 0.6)
    g_in, g_q, g_a = 300e-9, 130e-9, 22e-9
    damping = (g_q + biquad.output_conductance) / biquad.c1
    centre = g_q * g_a / (biquad.c1 * biquad.c2)
    roots = np.roots([1.0, damping, centre])
    first, second = roots.real
    t = np.array(times)
    expected = g_in * drop / biquad.c1 * (np.exp(first * t) - np.exp(second * t)) / (first - second)
    assert np.max(np.abs(np.array(values) - expected)) < 0.01 * np.max(expected)
    assert np.max(expected) / drop == pytest.approx(2.2, rel=0.1)


def test_comparator_step_delay_and_hysteresis():
    comparator = Comparator(0.06, 0.045, [0.005, 0.02, 0.1], [2e-6, 1e-6, 0.5e-6], [1e-6, 0.5e-6, 0.25e-6])
    wake, progress = np.array([False]), np.array([0.0])
    step = 1e-9
    for index in range(1, 3000):
        wake, progress = comparator.step(wake, progress, np.array([0.08]), step)
        if wake[0]:
            break
    assert index * step == pytest.approx(1e-6, rel=0.01)
    wake, progress = comparator.step(wake, progress, np.array([0.05]), step)
    assert wake[0], "input between the trips keeps WAKE high"


@pytest.mark.parametrize("offsets", [(3.0, -3.0, 0.0), (-3.0, 0.0, 3.0)])
def test_worst_of_unequal_offsets_in_either_order(offsets):
    errors = {3.0: 2, -3.0: 0, 0.0: 1}
    margins = {3.0: -0.004, -3.0: 0.012, 0.0: 0.02}
    worst = bench.worst([errors[o] for o in offsets], [margins[o] for o in offsets])
    assert worst == (2, pytest.approx(-0.004))


@pytest.mark.parametrize("corners", [("tt", "ss", "ff"), ("ff", "tt", "ss")])
def test_longest_mark_takes_the_shortest_corner_in_either_order(corners):
    longest = {"tt": 310e-6, "ss": 420e-6, "ff": 190e-6}
    assert bench.shortest({corner: longest[corner] for corner in corners}) == ("ff", 190e-6)


@pytest.mark.parametrize("case", sorted(CASES.glob("wake_*.txt")), ids=lambda path: path.stem)
def test_decode_rule_on_written_records(case):
    header, rows = read_case(case)
    bits = [int(bit) for bit in header["bits"]]
    bit_time = float(header["bit_us"]) * 1e-6
    lead_in = float(header["lead_us"]) * 1e-6
    time, high = sample_case(rows, lead_in + (len(bits) + 1) * bit_time)
    assert decode(time, high, bits, bit_time, lead_in).errors == int(header["errors"])


def test_decode_refuses_a_short_record():
    time = np.arange(0, 50e-6, 10e-9)
    with pytest.raises(ValueError, match="does not cover"):
        decode(time, np.zeros_like(time, dtype=bool), [1, 0], 10e-6, 2e-6 + 40e-6)


def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no simulation output"):
        spice.read_figures(tmp_path / "absent.log")
    with pytest.raises(spice.SimulationError, match="no simulation output"):
        spice.read_table(tmp_path / "absent.txt", 2)


def test_garbled_simulation_output_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("id_na = 18x9\n")
    with pytest.raises(spice.SimulationError, match="garbled figure"):
        spice.read_figures(log)
    log.write_text("vg = nan\n")
    with pytest.raises(spice.SimulationError, match="not finite|is nan"):
        spice.read_figures(log)
    log.write_text("Error: measure t_fall when(WHEN) : out of interval\n")
    with pytest.raises(spice.SimulationError, match="reported an error"):
        spice.read_figures(log)
    table = tmp_path / "sweep.txt"
    table.write_text(" 0.0 1.0\n 0.1 oops\n")
    with pytest.raises(spice.SimulationError, match="unparsed line 2"):
        spice.read_table(table, 2)
    table.write_text(" 0.0 1.0\n 0.1\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(table, 2)


def test_a_record_with_a_line_of_names(tmp_path):
    table = tmp_path / "record.txt"
    table.write_text(" time v(wake)\n 0.0 1.0\n 1e-8 1.8\n")
    assert spice.read_table(table, 2, header_lines=1)[1, 1] == pytest.approx(1.8)
    with pytest.raises(spice.SimulationError, match="unparsed line 1"):
        spice.read_table(table, 2)


def test_a_figure_that_was_not_printed_fails():
    with pytest.raises(spice.SimulationError, match="printed no vref"):
        spice.need({"vg": 0.4}, ["vg", "vref"], "detector_loop")


def test_not_run_by_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError, match="not run by signoff"):
        spice.Setup.from_environment()


def test_garbled_parameters_fail(tmp_path):
    from biowur.model import characterise
    path = tmp_path / "parameters.json"
    path.write_text("{\"vref\": 0.59,")
    with pytest.raises(spice.SimulationError, match="garbled model parameters"):
        characterise.load(path)


def test_surface_interpolates_against_input_and_output():
    x = np.linspace(-0.2, 0.2, 41)
    levels = np.linspace(0.4, 0.9, 11)
    current = 100e-9 * x[None, :] - 5e-9 * (levels[:, None] - 0.6)
    surface = Surface(x, current, levels)
    value, slope_x, slope_level = surface.evaluate(np.array([0.013]), np.array([0.67]))
    assert value[0] == pytest.approx(100e-9 * 0.013 - 5e-9 * 0.07, rel=1e-9)
    assert slope_x[0] == pytest.approx(100e-9) and slope_level[0] == pytest.approx(-5e-9)
    assert surface(np.array([1.0]), np.array([2.0]))[0] == pytest.approx(current[-1, -1])


def test_biquad_fit_recovers_its_mirror_poles():
    cells = {"gm_in": linear_cell(270e-9), "gm_q": linear_cell(130e-9), "gm": linear_cell(22e-9)}
    exact = Biquad(cells, peak=2.0, low_edge=700.0, high_edge=180e3, ref=0.6, idle=0.6)
    frequency = np.logspace(1, 7, 241)
    values = (1.6e-13, 4.4e-12, 10e-9, 1.0e-6, 80e-9)
    magnitude = np.abs(exact.transfer(frequency, *values))
    peak = float(magnitude.max())
    level = peak / np.sqrt(2)
    above = frequency[magnitude >= level]
    fitted = Biquad(cells, peak, float(above[0]), float(above[-1]), 0.6, 0.6, (frequency, magnitude))
    assert fitted.fit_error < 1e-3
    assert fitted.tau == pytest.approx(values[3], rel=0.02)
    assert fitted.tau_in == pytest.approx(values[4], rel=0.05)


def test_pattern_cases_cover_every_step_and_offset():
    class Fake:
        sigma = 0.005
    names, offsets, scales = bench.pattern_cases(Fake())
    assert len(names) == len(bench.STEP_SCALES) * len(bench.OFFSET_SIGMAS) == 9
    pairs = {(round(scale, 3), round(offset / Fake.sigma, 3)) for offset, scale in zip(offsets, scales)}
    assert pairs == {(s, o) for s in (0.85, 1.0, 1.15) for o in (-3.0, 0.0, 3.0)}


def test_mirror_poles_follow_their_diode_currents():
    cells = {"gm_in": linear_cell(270e-9), "gm_q": linear_cell(130e-9), "gm": linear_cell(22e-9)}
    fixed = Biquad(cells, peak=2.0, low_edge=700.0, high_edge=180e3, ref=0.6, idle=0.6)
    biquad = Biquad(cells, peak=2.0, low_edge=700.0, high_edge=180e3, ref=0.6, idle=0.6,
                    mirrors=(30e-9, 40e-9))
    biquad.tau_in, biquad.tau = 80e-9, 1e-6
    assert fixed.poles(20e-9, -20e-9) == (fixed.tau_in, fixed.tau)
    tau_in, tau = biquad.poles(0.0, 0.0)
    assert tau_in == pytest.approx(80e-9) and tau == pytest.approx(1e-6)

    # a strong mark starves gm_in's diode and feeds gm_q's
    tau_in, tau = biquad.poles(20e-9, -20e-9)
    assert tau_in == pytest.approx(80e-9 * 30 / 10)
    assert tau == pytest.approx(1e-6 * 20 / 30)
    assert biquad.poles(40e-9, 0.0)[0] == pytest.approx(80e-9 / 0.05)


def test_residual_conductance_is_held_beyond_one_grid_step():
    x = np.linspace(-0.25, 0.25, 51)
    levels = np.linspace(0.45, 1.05, 13)
    current = np.tile(100e-9 * np.tanh(x / 0.1), (len(levels), 1))
    cells = {"gm_in": (x, levels, current), "gm_q": (x, levels, current),
             "gm": linear_cell(22e-9)}
    biquad = Biquad(cells, peak=2.0, low_edge=700.0, high_edge=180e3, ref=0.6, idle=0.6)
    biquad.output_conductance = -4e-9
    assert biquad.residual_reach == pytest.approx(0.05)
    near, near_slope = biquad.residual(np.array([0.62]))
    assert near[0] == pytest.approx(-4e-9 * 0.02) and near_slope[0] == pytest.approx(-4e-9)
    far, far_slope = biquad.residual(np.array([0.83]))
    assert far[0] == pytest.approx(-4e-9 * 0.05) and far_slope[0] == 0.0


def test_nonnegative_least_squares_keeps_a_source_at_zero():
    from biowur.model.stages import nonnegative_least_squares
    matrix = np.array([[1.0, 0.0, 1.0], [0.0, 1.0, 1.0], [1.0, 1.0, 0.0], [2.0, 0.5, 1.0]])
    exact = np.array([2.0, 0.0, 3.0])
    assert np.allclose(nonnegative_least_squares(matrix, matrix @ exact), exact, atol=1e-12)
    # a fit that would want a negative part holds it at zero instead
    solution = nonnegative_least_squares(np.eye(2), np.array([1.0, -1.0]))
    assert np.allclose(solution, [1.0, 0.0])


def three_source_noise():
    from biowur.model.stages import Noise
    frequency = np.logspace(0, 7, 141)
    shapes = {
        "det_out": lambda f: 3e7 * (f / 700) / ((1 + 1j * f / 700) * (1 + 1j * f / 3e5)
                                                  * (1 + 1j * f / 2e5)),
        "bq_out": lambda f: 1e8 / (1 + 1j * f / 2e5),
        "reference": lambda f: 1 / (1 + 1j * f / 700),
    }
    exact = {"det_out": (2e-25, 1e-21), "bq_out": (5e-26, 2e-22), "reference": (2e-11, 1e-9)}
    power = sum((white + flicker / frequency) * np.abs(shapes[name](frequency)) ** 2
                for name, (white, flicker) in exact.items())
    return Noise(frequency, np.sqrt(power), shapes), exact


def test_noise_fit_recovers_three_sources():
    noise, exact = three_source_noise()
    for name, (white, flicker) in exact.items():
        assert noise.sources[name][0] == pytest.approx(white, rel=1e-6)
        assert noise.sources[name][1] == pytest.approx(flicker, rel=1e-6)
    for low, high in bench.NOISE_BANDS.values():
        assert noise.power(low, high, measured=False) == pytest.approx(noise.power(low, high), rel=1e-6)


def test_noise_agreement_reads_each_band_of_another_sweep():
    noise, _ = three_source_noise()
    class Fake:
        pass
    chain = Fake()
    chain.noise = noise
    frequency = noise.frequency
    louder = noise.density * np.where(frequency >= 1e6, np.sqrt(2.0), 1.0)
    figures = bench.noise_agreement(chain, frequency, louder)
    assert figures["noise_band_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["noise_high_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert figures["noise_wide_model_uv"] < figures["noise_wide_transistor_uv"]


def test_noise_refuses_a_band_outside_its_sweep():
    noise, _ = three_source_noise()
    with pytest.raises(ValueError, match="no band"):
        noise.power(20e6, 30e6)
    from biowur.model.stages import Noise
    with pytest.raises(ValueError, match="positive sweep"):
        Noise([1.0, 10.0], [1e-6, 0.0], {"det_out": lambda f: np.ones_like(f)})


def test_noise_record_follows_its_density():
    from biowur import noise_record
    frequency = np.logspace(0, 7, 141)
    density = 4e-6 / np.sqrt(1 + (frequency / 1e5) ** 2)
    record = noise_record.shaped_record(frequency, density, seed=7, step=50e-9, length=4e-3)
    expected = np.sqrt(noise_record.band_power(frequency, density, 1 / 4e-3, 10e6))
    assert len(record) == 80000
    assert np.std(record) == pytest.approx(expected, rel=0.03)
    again = noise_record.shaped_record(frequency, density, seed=7, step=50e-9, length=4e-3)
    assert np.array_equal(record, again)


def test_noise_record_is_written_as_a_file_source_that_returns_to_zero(tmp_path):
    from biowur import noise_record
    noise_record.write_record(tmp_path, np.array([1e-3, -2e-3, 5e-4]), step=50e-9, lead=20e-6, seed=3)
    points = (tmp_path / "record.txt").read_text().splitlines()
    assert points == ["0 0.000000e+00", "2e-05 0.000000e+00", "2.005e-05 1.000000e-03",
                      "2.01e-05 -2.000000e-03", "2.015e-05 5.000000e-04", "2.02e-05 0.000000e+00"]
    include = (tmp_path / "record.inc").read_text()
    assert ".param record_step=5e-08 record_end=2.02e-05" in include
    assert f'file="{tmp_path / "record.txt"}"' in include
    assert "amplstep=false" in include


def test_ideal_slicer_counts_rises_with_hysteresis():
    from biowur import noise_record
    value = np.array([0.0, 3.0, 1.5, 3.0, 0.5, 3.0, 0.0])
    assert noise_record.ideal_edges(value, 2.0, 1.0) == 2
    assert noise_record.ideal_edges(value, 2.0, 2.0) == 3


def test_state_comparator_fits_a_table_that_it_made():
    from biowur import noise_record
    overdrive = np.array([0.005, 0.01, 0.02, 0.05, 0.1, 0.2])
    parameters = {"overdrive": overdrive, "rise_trip": 0.06, "fall_trip": 0.048}
    shape = np.log(1 + np.tanh(0.06 / 0.05) / np.tanh(overdrive / 0.05))
    fall_shape = np.log(1 + np.tanh((0.012 + overdrive) / 0.04) / np.tanh(overdrive / 0.04))
    parameters["delay_rise"] = 0.9e-6 * shape
    parameters["delay_fall"] = 0.4e-6 * fall_shape
    comparator = noise_record.StateComparator(0.06, 0.048, parameters)
    assert comparator.rise_tau == pytest.approx(0.9e-6, rel=0.01)
    assert comparator.rise_width == pytest.approx(0.05, rel=0.01)
    assert comparator.fall_tau == pytest.approx(0.4e-6, rel=0.01)

    # a step from rest to 20 mV beyond the rising trip fires at the table's delay
    step = 1e-9
    values = np.concatenate([np.zeros(100), np.full(3000, 0.08)])[:, None]
    wake = noise_record.wake_of(comparator, values, step)[:, 0]
    assert (np.argmax(wake) - 100) * step == pytest.approx(parameters["delay_rise"][2], rel=0.01)


def test_case_parameters_must_be_set_in_the_deck(monkeypatch, tmp_path):
    from biowur import noise_record
    deck = tmp_path / "noise_record.sp"
    deck.write_text("* title\n.include bias_setup.inc\n.param shift_mv=50 hysteresis=1\n.end\n")
    monkeypatch.setattr(noise_record, "DECK", deck)
    text = noise_record.deck_text(57.5, 0)
    assert ".param shift_mv=57.500000 hysteresis=0" in text
    assert f".include {tmp_path / 'bias_setup.inc'}" in text
    deck.write_text("* title\n.param shift_mv=50\n.end\n")
    with pytest.raises(spice.SimulationError, match="case parameters"):
        noise_record.deck_text(57.5, 0)


def test_pole_ahead_of_the_slicer_settles_as_its_time_constant():
    from biowur import noise_record
    step = 10e-9
    values = np.concatenate([np.zeros(10), np.ones(2000)])
    filtered = noise_record.lowpass(values, step, 100e3)
    tau = 1 / (2 * np.pi * 100e3)
    assert filtered[10 + int(round(tau / step))] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.array_equal(noise_record.lowpass(values, step, None), values)


def shared_setup(tmp_path, netlist_text, bench="model_gain"):
    from biowur.model.spice import Setup
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    folder = tmp_path / "run" / "spec" / bench / "tt"
    netlist = tmp_path / f"{bench}.spice"
    netlist.write_text(netlist_text)
    return Setup(header, netlist, folder)


def test_block_simulations_key_ignores_the_bench_comment_only(tmp_path):
    from biowur.model import characterise
    pattern = shared_setup(tmp_path, "* The cells of bench model_pattern\nR1 a b 1k\n", "model_pattern")
    gain = shared_setup(tmp_path, "* The cells of bench model_gain\nR1 a b 1k\n", "model_gain")
    other = shared_setup(tmp_path, "* The cells of bench model_gain\nR1 a b 2k\n", "other")
    assert characterise.inputs_key(pattern) == characterise.inputs_key(gain)
    assert characterise.inputs_key(gain) != characterise.inputs_key(other)
    assert characterise.shared_folder(gain) == tmp_path / "run" / "model_blocks"


def test_shared_block_simulations_hide_the_offsets_from_a_bench_without_them(tmp_path):
    import json
    from biowur.model import characterise
    gain = shared_setup(tmp_path, "R1 a b 1k\n")
    shared = characterise.shared_folder(gain)
    shared.mkdir(parents=True)
    stored = {"corner": "tt", "vdd": 1.8, "id": 1.9e-7, "offset_samples": 100,
              "offset_mean": 0.05, "offset_sigma": 0.0043}
    (shared / f"{characterise.inputs_key(gain)}.json").write_text(json.dumps(stored))
    parameters = characterise.characterise(gain, offsets=False)
    assert parameters == {"corner": "tt", "vdd": 1.8, "id": 1.9e-7}
    assert json.loads((gain.folder / "parameters.json").read_text()) == parameters


def test_block_simulations_outside_a_signoff_run_are_not_shared(tmp_path):
    from biowur.model import characterise
    from biowur.model.spice import Setup
    header = tmp_path / "header.spice"
    header.write_text("\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    assert characterise.shared_folder(Setup(header, netlist, tmp_path / "anywhere")) is None
