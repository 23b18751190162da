import numpy as np
import pytest

from karvel.edges import MeasurementError
from karvel.spread import spectral_peak, spread_depths, spread_error

REFERENCE = 20e-9
TRIANGLE = 512 * REFERENCE
CENTRE = 800e6

# Typed-in figures. The plan's arithmetic (Karvel architecture, "Calibration and start-up", and design
# review finding 3): an ideal linear +-0.5% triangle at 800 MHz peaks 15.7 dB under the unspread tone in
# a 100 kHz Gaussian resolution bandwidth, its largest line is -16.1 dB, and at -10% depth (+-0.45%)
# the peak is 15.2 dB under the tone.
PEAK_DB = 15.7
LINE_DB = 16.1
PEAK_SHALLOW_DB = 15.2


def profile(shape, periods, samples=512):
    """Reference-edge times and the oscillator's cycles for a frequency profile given as a function of
    the modulation phase (0 to 1), by exact integration between samples."""
    times = np.arange(periods * samples + 1) * (TRIANGLE / samples)
    fine = 64
    sub = np.arange(periods * samples * fine) * (TRIANGLE / samples / fine) + TRIANGLE / samples / fine / 2
    frequency = shape((sub / TRIANGLE) % 1.0)
    cycles = np.concatenate([[0.0], np.cumsum(frequency.reshape(-1, fine).sum(axis=1) * TRIANGLE / samples / fine)])
    return times, cycles


def triangle(half_depth, centre=CENTRE):
    def shape(phase):
        return centre * (1 + half_depth * np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase))
    return shape


# SPECTRAL PEAK

def test_ideal_triangle_peaks_where_the_plan_says():
    times, cycles = profile(triangle(0.005), 4)
    assert spectral_peak(times, cycles) == pytest.approx(PEAK_DB, abs=0.05)
    times, cycles = profile(triangle(0.0045), 4)
    assert spectral_peak(times, cycles) == pytest.approx(PEAK_SHALLOW_DB, abs=0.05)


def test_narrow_resolution_finds_the_largest_line():
    times, cycles = profile(triangle(0.005), 40)
    assert spectral_peak(times, cycles, resolution=10e3) == pytest.approx(LINE_DB, abs=0.05)


def test_depth_and_bandwidth_move_the_peak():
    deep = spectral_peak(*profile(triangle(0.01), 4))
    shallow = spectral_peak(*profile(triangle(0.0025), 4))
    wide = spectral_peak(*profile(triangle(0.005), 4), resolution=200e3)
    assert deep > PEAK_DB + 2.5
    assert shallow < PEAK_DB - 2.5
    assert wide < PEAK_DB - 2.0


def test_unspread_tone_is_zero_db():
    times = np.arange(4 * 512 + 1) * REFERENCE
    assert spectral_peak(times, times * CENTRE) == pytest.approx(0.0, abs=1e-9)


def test_uneven_peaks_give_the_larger_in_either_order():
    # the clock dwells 70% of each period 4 MHz high and 30% low, or the other way round
    def dwell(high_share):
        def shape(phase):
            return CENTRE + np.where(phase < high_share, 4e6, -4e6)
        return shape

    high = spectral_peak(*profile(dwell(0.7), 4))
    low = spectral_peak(*profile(dwell(0.3), 4))
    even = spectral_peak(*profile(dwell(0.5), 4))
    assert high == pytest.approx(low, abs=1e-6)
    assert high < even - 1.0


def test_spectral_peak_fails_on_a_bad_record():
    times, cycles = profile(triangle(0.005), 4)
    with pytest.raises(MeasurementError):
        spectral_peak(times[:1000], cycles[:1000])
    with pytest.raises(MeasurementError):
        spectral_peak([], [])
    with pytest.raises(MeasurementError):
        spectral_peak(times, cycles[:-1])
    garbled = cycles.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        spectral_peak(times, garbled)
    with pytest.raises(MeasurementError):
        spectral_peak(times[::-1], cycles)


# SPREAD DEPTH

# The apexes fall on sample boundaries here, so the mean over each neighbouring sample interval loses half
# an interval's slope at each apex, and the measured peak-to-peak is 255/256 of the true one.
ROUNDING = 255 / 256

def test_ideal_triangle_has_its_set_depth():
    times, cycles = profile(triangle(0.005), 3)
    depths = spread_depths(times, cycles, TRIANGLE)
    assert depths == pytest.approx([0.01 * ROUNDING] * 3, rel=1e-6)
    assert spread_error(times, cycles, 0.01, TRIANGLE) == pytest.approx(ROUNDING - 1, abs=1e-6)


def test_spread_error_is_signed_against_the_setting():
    times, cycles = profile(triangle(0.00525), 2)
    assert spread_error(times, cycles, 0.01, TRIANGLE) == pytest.approx(1.05 * ROUNDING - 1, abs=1e-6)
    assert spread_error(times, cycles, 0.02, TRIANGLE) == pytest.approx(0.525 * ROUNDING - 1, abs=1e-6)


def test_worst_period_is_picked_in_either_order():
    def two_periods(first, second):
        times_a, cycles_a = profile(triangle(first), 1)
        times_b, cycles_b = profile(triangle(second), 1)
        return (np.concatenate([times_a, times_a[-1] + times_b[1:]]),
                np.concatenate([cycles_a, cycles_a[-1] + cycles_b[1:]]))

    shallow = 0.93 * ROUNDING - 1
    deep = 1.09 * ROUNDING - 1
    assert spread_error(*two_periods(0.0053, 0.00465), 0.01, TRIANGLE) == pytest.approx(shallow, abs=1e-6)
    assert spread_error(*two_periods(0.00465, 0.0053), 0.01, TRIANGLE) == pytest.approx(shallow, abs=1e-6)
    assert spread_error(*two_periods(0.00545, 0.00465), 0.01, TRIANGLE) == pytest.approx(deep, abs=1e-6)
    assert spread_error(*two_periods(0.00465, 0.00545), 0.01, TRIANGLE) == pytest.approx(deep, abs=1e-6)


def test_spread_depth_fails_on_a_bad_record():
    times, cycles = profile(triangle(0.005), 2)
    with pytest.raises(MeasurementError):
        spread_depths(times[:300], cycles[:300], TRIANGLE)
    with pytest.raises(MeasurementError):
        spread_error(times, cycles, 0.0, TRIANGLE)
    stalled = cycles.copy()
    stalled[50] = stalled[49]
    with pytest.raises(MeasurementError):
        spread_depths(times, stalled, TRIANGLE)
    with pytest.raises(MeasurementError):
        spread_depths(times, np.full_like(times, np.inf), TRIANGLE)
