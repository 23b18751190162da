import numpy as np
import pytest

from karvel.edges import MeasurementError, crossings, lock_phase, phase_errors

PERIOD = 20e-9


def square(edges, stop, step=10e-12, rise=100e-12, vdd=1.8):
    """A clock with rising edges at the given times, 50% duty, linear edges."""
    time = np.arange(0, stop, step)
    voltage = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
        voltage += vdd * (up - down)
    return time, voltage


def test_crossings_find_midpoint_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 0.0, 1.8, 1.8])
    assert crossings(time, voltage, 0.9) == pytest.approx([1.5])
    assert crossings(time, voltage, 0.9, rising=False).size == 0


def test_feedback_late_is_positive_and_not_doubled():
    ref_edges = np.arange(1e-9, 1e-6, PERIOD)
    time, ref = square(ref_edges, 1e-6)
    _, fb = square(ref_edges + 2.5e-9, 1e-6)
    reference = crossings(time, ref, 0.9)
    feedback = crossings(time, fb, 0.9)
    _, error = phase_errors(reference, feedback, PERIOD)
    assert np.allclose(error, 2.5e-9, atol=1e-12)
    assert lock_phase(reference, feedback, PERIOD) == pytest.approx(2.5e-9, abs=1e-12)


def test_repeated_time_points_are_taken_once():
    assert crossings([0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 0.0, 1.8], 0.9) == pytest.approx([1.5])


def test_feedback_early_is_negative():
    ref_edges = np.arange(5e-9, 1e-6, PERIOD)
    _, error = phase_errors(ref_edges, ref_edges - 300e-12, PERIOD)
    assert np.allclose(error, -300e-12)


def test_worst_is_the_largest_magnitude_in_either_order():
    ref_edges = np.arange(0, 40) * PERIOD
    offsets = np.zeros(40)
    offsets[-5], offsets[-10] = 80e-12, -120e-12
    assert lock_phase(ref_edges, ref_edges + offsets, PERIOD) == pytest.approx(120e-12)
    offsets[-5], offsets[-10] = -80e-12, 120e-12
    assert lock_phase(ref_edges, ref_edges + offsets, PERIOD) == pytest.approx(120e-12)


def test_only_the_last_cycles_count():
    ref_edges = np.arange(0, 40) * PERIOD
    offsets = np.zeros(40)
    offsets[19] = 3e-9
    assert lock_phase(ref_edges, ref_edges + offsets, PERIOD) == 0.0
    offsets[20] = 50e-12
    assert lock_phase(ref_edges, ref_edges + offsets, PERIOD) == pytest.approx(50e-12)


def test_missing_feedback_edges_fail():
    ref_edges = np.arange(0, 40) * PERIOD
    with pytest.raises(MeasurementError):
        lock_phase(ref_edges, ref_edges[:30] + 10e-12, PERIOD)
    with pytest.raises(MeasurementError):
        lock_phase(ref_edges, np.array([]), PERIOD)


def test_too_few_reference_edges_fail():
    ref_edges = np.arange(0, 10) * PERIOD
    with pytest.raises(MeasurementError):
        lock_phase(ref_edges, ref_edges, PERIOD)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], 0.5)
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
