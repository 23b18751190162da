import numpy as np
import pytest

from karvel.edges import MeasurementError
from karvel.swing import period_swings, weakest, window_swings


def pair(amplitude, frequency=500e6, stop=20e-9, step=2e-12, middle=0.9):
    """Two outputs in antiphase about middle, each of the given amplitude (peak); amplitude may be a function of time."""
    time = np.arange(0, stop, step)
    size = amplitude(time) if callable(amplitude) else amplitude
    wave = np.sin(2 * np.pi * frequency * time)
    return time, middle + size * wave, middle - size * wave


# KNOWN SIGNALS

def test_antiphase_pair_swings_four_amplitudes():
    time, positive, negative = pair(0.8)
    smallest, largest = window_swings(time, positive, negative, [(1e-9, 19e-9)])
    assert smallest == pytest.approx([3.2], rel=2e-3)
    assert largest == pytest.approx([3.2], rel=2e-3)


def test_swapped_outputs_give_the_same_swing():
    time, positive, negative = pair(0.6)
    forward, _ = window_swings(time, positive, negative, [(1e-9, 19e-9)])
    backward, _ = window_swings(time, negative, positive, [(1e-9, 19e-9)])
    assert forward == pytest.approx([2.4], rel=2e-3)
    assert backward == pytest.approx(forward, rel=1e-3)


def test_common_mode_does_not_count():
    time, positive, negative = pair(0.3)
    common = 0.5 * np.sin(2 * np.pi * 200e6 * time)
    smallest, _ = window_swings(time, positive + common, negative + common, [(1e-9, 19e-9)])
    assert smallest == pytest.approx([1.2], rel=2e-3)


def test_lopsided_swing_counts_both_peaks():
    # The difference reaches +1.5 V and -0.5 V, so a peak doubled or a half-swing would show.
    time = np.arange(0, 20e-9, 2e-12)
    wave = np.sin(2 * np.pi * 500e6 * time)
    positive = 0.9 + np.where(wave > 0, 0.75, 0.25) * wave
    negative = 0.9 - np.where(wave > 0, 0.75, 0.25) * wave
    smallest, _ = window_swings(time, positive, negative, [(1e-9, 19e-9)])
    assert smallest == pytest.approx([2.0], rel=2e-3)


def test_only_whole_periods_count():
    # 500 MHz from 1.2 ns to 7.1 ns: rising crossings at 2, 4 and 6 ns, so two whole periods.
    time, positive, negative = pair(0.8)
    assert period_swings(time, positive, negative, 1.2e-9, 7.1e-9).size == 2


# SMALLEST PERIOD IN A WINDOW

@pytest.mark.parametrize("rate", [+0.05e9, -0.05e9])
def test_window_keeps_its_smallest_period(rate):
    # The amplitude grows or shrinks by 5% a nanosecond about 0.6 V at 10 ns.
    time, positive, negative = pair(lambda t: 0.6 * (1 + rate * (t - 10e-9)))
    periods = period_swings(time, positive, negative, 3e-9, 17e-9)
    smallest, largest = window_swings(time, positive, negative, [(3e-9, 17e-9)])
    assert smallest[0] == pytest.approx(periods.min())
    assert largest[0] == pytest.approx(periods.max())
    assert largest[0] / smallest[0] > 1.4
    early, late = periods[0], periods[-1]
    if rate > 0:
        assert (smallest[0], largest[0]) == pytest.approx((early, late))
    else:
        assert (smallest[0], largest[0]) == pytest.approx((late, early))


def test_windows_are_read_apart():
    first = pair(0.4, stop=10e-9)
    second = pair(0.7, stop=10e-9)
    time = np.concatenate([first[0], second[0] + 10e-9])
    positive = np.concatenate([first[1], second[1]])
    negative = np.concatenate([first[2], second[2]])
    smallest, _ = window_swings(time, positive, negative, [(12e-9, 19e-9), (1e-9, 9e-9)])
    assert smallest == pytest.approx([2.8, 1.6], rel=2e-3)


# WORST POINT

def test_weakest_in_either_order():
    assert weakest({(0, "low"): 1.5, (15, "high"): 1.3}) == ((15, "high"), 1.3)
    assert weakest({(15, "high"): 1.3, (0, "low"): 1.5}) == ((15, "high"), 1.3)
    assert weakest({(0, "low"): 1.3, (15, "high"): 1.5}) == ((0, "low"), 1.3)


def test_weakest_refuses_a_missing_swing():
    with pytest.raises(MeasurementError):
        weakest({})
    with pytest.raises(MeasurementError):
        weakest({0: 1.4, 1: float("nan")})


# BAD INPUT

def test_held_outputs_fail():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(MeasurementError, match="no oscillation"):
        window_swings(time, np.full(time.size, 1.8), np.zeros(time.size), [(1e-9, 19e-9)])


def test_short_window_fails():
    time, positive, negative = pair(0.8)
    with pytest.raises(MeasurementError, match="too short"):
        window_swings(time, positive, negative, [(1e-9, 4.5e-9)], least=2)


def test_window_past_the_run_fails():
    time, positive, negative = pair(0.8)
    with pytest.raises(MeasurementError):
        window_swings(time, positive, negative, [(5e-9, 25e-9)])


def test_garbled_waveform_fails():
    time, positive, negative = pair(0.8)
    negative[500] = np.nan
    with pytest.raises(MeasurementError):
        window_swings(time, positive, negative, [(1e-9, 19e-9)])


def test_unequal_lengths_fail():
    time, positive, negative = pair(0.8)
    with pytest.raises(MeasurementError):
        window_swings(time, positive, negative[:-3], [(1e-9, 19e-9)])
