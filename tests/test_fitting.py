import math

import numpy as np
import pytest

from karvel.edges import MeasurementError
from karvel.fitting import divider_timing, frequency_in_window, preset_fit, pulse_widths, settling_time


def clock(frequency, stop, step=5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    return time, vdd * (np.sin(2 * np.pi * frequency * time) > 0)


def test_frequency_in_window():
    time, voltage = clock(500e6, 30e-9)
    assert frequency_in_window(time, voltage, 0.9, 3e-9, 20e-9) == pytest.approx(500e6, rel=1e-6)
    time, voltage = clock(250e6, 30e-9)
    assert frequency_in_window(time, voltage, 0.9, 3e-9, 20e-9) == pytest.approx(250e6, rel=1e-6)


def test_frequency_needs_enough_edges_and_a_clean_record():
    time, voltage = clock(100e6, 30e-9)
    with pytest.raises(MeasurementError):
        frequency_in_window(time, voltage, 0.9, 3e-9, 20e-9)
    time, voltage = clock(500e6, 30e-9)
    voltage[100] = np.nan
    with pytest.raises(MeasurementError):
        frequency_in_window(time, voltage, 0.9, 3e-9, 20e-9)
    with pytest.raises(MeasurementError):
        frequency_in_window(time, voltage, 0.9, 20e-9, 3e-9)


def pulses(starts, widths, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    voltage = np.zeros_like(time)
    for start, width in zip(starts, widths):
        voltage[(time >= start) & (time < start + width)] = 1.8
    return time, voltage


def test_pulse_widths_follow_each_edge():
    time, voltage = pulses([2.1e-9, 22.1e-9], [410e-12, 1410e-12])
    assert pulse_widths(time, voltage, 0.9, [2e-9, 22e-9], 2e-9) == pytest.approx([410e-12, 1410e-12], abs=2e-12)


def test_missing_or_doubled_pulse_fails():
    time, voltage = pulses([2.1e-9], [410e-12])
    with pytest.raises(MeasurementError):
        pulse_widths(time, voltage, 0.9, [2e-9, 22e-9], 2e-9)
    time, voltage = pulses([2.1e-9, 2.8e-9], [300e-12, 300e-12])
    with pytest.raises(MeasurementError):
        pulse_widths(time, voltage, 0.9, [2e-9], 2e-9)


def test_divider_timing_splits_whole_edges_from_the_delay():
    period = 1.25e-9
    inputs = np.arange(60) * period + 0.3e-9
    release = 10.5e-9
    before = np.count_nonzero(inputs <= release)
    for extra, delay in ((0, 0.43e-9), (1, 0.35e-9), (-1, 0.9e-9)):
        feedback = np.array([inputs[before - 1 + 16 * (k + 1) + extra] + delay for k in range(2)])
        found = divider_timing(inputs, release, feedback, 16, period)
        assert found[0] == extra
        assert found[1] == pytest.approx(delay, abs=1e-15)


def test_uneven_or_short_divider_records_fail():
    period = 1.25e-9
    inputs = np.arange(60) * period
    before = np.count_nonzero(inputs <= 10.5e-9)
    feedback = np.array([inputs[before - 1 + 16] + 0.4e-9, inputs[before - 1 + 32] + 0.6e-9])
    with pytest.raises(MeasurementError):
        divider_timing(inputs, 10.5e-9, feedback, 16, period)
    with pytest.raises(MeasurementError):
        divider_timing(inputs[:30], 10.5e-9, feedback, 16, period)
    with pytest.raises(MeasurementError):
        divider_timing(inputs, 10.5e-9, feedback[:1], 16, period)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 600e-9, 60001)
    start, constant = 20e-9, 25e-9
    value = 10e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / constant))
    assert settling_time(time, value, start, 500e-9) == pytest.approx(constant * math.log(10), rel=1e-3)
    assert settling_time(time, value, start, 500e-9, share=0.01) == pytest.approx(constant * math.log(100), rel=1e-3)


def test_a_value_that_never_settles_fails():
    time = np.linspace(0, 600e-9, 6001)
    with pytest.raises(MeasurementError):
        settling_time(time, np.sin(time * 1e8) + 1e-3, 0.0, 500e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, np.zeros_like(time), 0.0, 500e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, np.ones_like(time), 0.0, 700e-9)


def test_preset_fit_finds_the_zero_and_the_slowest_chord():
    voltages = np.linspace(0.2, 1.6, 9)
    # stiffer below the divider's 0.9 V than above it, as a switch pair that is not linear
    integral = np.where(voltages < 0.9, 0.7e-3, 0.5e-3) * (0.9 - voltages)
    control = 0.065 * integral
    voltage, conductance, ratio = preset_fit(voltages, integral, control)
    assert voltage == pytest.approx(0.9, abs=1e-9)
    assert conductance == pytest.approx(0.5e-3)
    assert ratio == pytest.approx(0.065)
    # a point exactly at the divider's voltage is kept out of the chords
    exact = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    assert preset_fit(exact, 0.6e-3 * (0.9 - exact), np.zeros(5))[:2] == (pytest.approx(0.9), pytest.approx(0.6e-3))
    # the same currents read from the top down are a garbled record
    with pytest.raises(MeasurementError):
        preset_fit(voltages[::-1], integral[::-1], control[::-1])


def test_preset_fit_refuses_a_switch_that_pushes_away_or_never_crosses():
    voltages = np.linspace(0.2, 1.6, 9)
    with pytest.raises(MeasurementError):
        preset_fit(voltages, -1e-3 * (0.9 - voltages), np.zeros(9))
    with pytest.raises(MeasurementError):
        preset_fit(voltages, np.full(9, 1e-4), np.zeros(9))
    with pytest.raises(MeasurementError):
        preset_fit(voltages, np.where(voltages < 0.9, np.nan, -1e-4), np.zeros(9))
    with pytest.raises(MeasurementError):
        preset_fit(voltages, 1e-3 * (0.9 - voltages), -0.1 * 1e-3 * (0.9 - voltages))
