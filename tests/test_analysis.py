import math
from pathlib import Path

import numpy as np
import pytest

from karvel import analysis
from karvel.core import Core, Pins
from karvel.parameters import Parameters

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


@pytest.fixture
def parameters():
    return Parameters.load(CASES / "core.json")


def test_operating_point_reads_the_tables(parameters):
    point = analysis.operating_point(parameters, True, 16, 0, 4, 10)
    assert point.control == pytest.approx(0.9, abs=1e-9)
    assert point.kv == pytest.approx(100e6, rel=1e-6)
    assert point.proportional == pytest.approx(16e-6)
    assert point.integral_pump == pytest.approx(16e-6)
    track = analysis.operating_point(parameters, False, 16, 0, 4, 10)
    assert track.proportional == pytest.approx(16 * 32e-9)
    assert track.integral_pump == pytest.approx(16 * 10e-9 / 16)
    assert track.r1 == 10e3


def test_open_loop_with_an_ideal_buffer_is_the_dual_path_filter(parameters):
    # Hsieh and Kao, "A Fully Integrated Spread-Spectrum Clock Generator by Using Direct VCO Modulation",
    # Section II-A, eq. (1), with Ip2 = Ip1 / B: F(s) = R1 (s + 1 / (R1 B C1)) / (s (1 + s R1 C2))
    point = analysis.operating_point(parameters, False, 16, 0, 4, 10)
    point.gm = 1e3
    point.buffer_capacitance = 1e-18
    frequency = np.array([1e3, 8e3, 100e3, 4e6])
    s = 2j * math.pi * frequency
    ratio = point.proportional / point.integral_pump
    filter_ = point.r1 * (s + 1 / (point.r1 * ratio * point.c1)) / (s * (1 + s * point.r1 * point.c2))
    expected = point.kv * point.proportional * filter_ / (point.ratio * s)
    assert analysis.open_loop(point, frequency, sampling=False) == pytest.approx(expected, rel=1e-6)


def test_crossover_and_margin_of_both_modes(parameters):
    acquire, margin_acquire = analysis.crossover(analysis.operating_point(parameters, True, 16, 0, 4, 10))
    track, margin_track = analysis.crossover(analysis.operating_point(parameters, False, 16, 0, 4, 10))
    # Kv Ip R1 / (2 pi N) is 509 kHz and 8.1 kHz. The integral pump's dump on the buffer's output takes
    # Ip2 / Gm off the proportional step, about 5% in acquisition.
    assert 470e3 < acquire < 500e3
    assert 8.1e3 < track < 9.0e3
    assert 45 < margin_acquire < 75
    assert 45 < margin_track < 80
    doubled, _ = analysis.crossover(analysis.operating_point(parameters, True, 31, 0, 4, 10))
    assert 1.7 < doubled / acquire < 2.1


def test_calibrated_loop_gives_both_modes(parameters):
    figures = analysis.calibrated_loop(parameters, 10, 0, 4, 16)
    assert figures["acquire"] == analysis.crossover(analysis.operating_point(parameters, True, 16, 0, 4, 10))
    assert figures["track"] == analysis.crossover(analysis.operating_point(parameters, False, 16, 0, 4, 10))


@pytest.mark.parametrize("acquire, code, cycles", [(True, 16, 400), (False, 16, 8000)])
def test_edge_model_step_follows_the_linear_loop(parameters, acquire, code, cycles):
    point = analysis.operating_point(parameters, acquire, code, 0, 4, 10)
    core = Core(parameters)
    core.set_state(integral=point.integral, control=point.control)
    pins = Pins(enable=True, band=0, trim=4, ratio=10, pump_code=code, acquire=True, pfd_enable=True)

    def periods(count, start=0):
        errors = []
        for index in range(count):
            pins.fire = not acquire and (start + index) % 16 == 0
            errors.append(core.step(pins, 1).phase_error)
        return errors

    periods(4000)
    pins.acquire = acquire
    periods(0 if acquire else 8000)
    base = np.mean(periods(16))
    step = 200e-12
    core.shift_reference(-step)
    errors = np.array(periods(cycles, 16)) - base

    # The first comparison after the step is period 1. The edge model's pump charge lands at the start of
    # each period and the averaged loop spreads it over the period, so the latter is read half a period on.
    times = (np.arange(cycles) - 0.5) * PERIOD
    linear = analysis.phase_step(point, step, times)
    assert np.isnan(errors[0])
    assert errors[1] == pytest.approx(step, rel=0.01)
    # a period holds no feedback edge where the error crosses zero from late to early
    assert np.count_nonzero(np.isnan(errors)) < 5
    assert np.nanmax(np.abs(errors[1:] - linear[1:])) < 0.025 * step
