import sys
from pathlib import Path

import numpy as np
import pytest

from karvel.edges import MeasurementError
from karvel.ring import (drift, hold_margin, lock_point, overlap, search, transition_times, window_frequencies,
                         window_means, window_settling)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring as ring_bench  # noqa: E402


def clock(frequency, stop, step=5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    return time, vdd * (np.sin(2 * np.pi * frequency * time) > 0)


def table(band, trim):
    """Bands 7% apart and trims 1.2% apart from 300 MHz."""
    return 300e6 * 1.07 ** band * 1.012 ** trim


# FREQUENCY IN A WINDOW

def test_window_frequency_is_not_a_period_or_half():
    time, voltage = clock(400e6, 40e-9)
    found = window_frequencies(time, voltage, 0.9, [(5e-9, 20e-9), (21e-9, 39e-9)])
    assert found == pytest.approx([400e6, 400e6], rel=2e-3)


def test_window_with_one_edge_fails():
    time, voltage = clock(100e6, 40e-9)
    with pytest.raises(MeasurementError):
        window_frequencies(time, voltage, 0.9, [(1e-9, 8e-9)])


def test_window_past_the_run_fails():
    time, voltage = clock(400e6, 20e-9)
    with pytest.raises(MeasurementError):
        window_frequencies(time, voltage, 0.9, [(5e-9, 25e-9)])


def test_garbled_waveform_fails():
    time, voltage = clock(400e6, 20e-9)
    voltage[100] = np.nan
    with pytest.raises(MeasurementError):
        window_frequencies(time, voltage, 0.9, [(1e-9, 19e-9)])


def test_settling_of_a_steady_clock_is_zero():
    time, voltage = clock(400e6, 40e-9, step=1e-12)
    assert window_settling(time, voltage, 0.9, [(5e-9, 20e-9)]) == pytest.approx([0.0], abs=1e-3)


def chirp(rate, stop=30e-9, step=1e-12):
    """A 400 MHz clock whose frequency changes by rate (share per second)."""
    time = np.arange(0, stop, step)
    phase = 400e6 * (time + 0.5 * rate * time ** 2)
    return time, 1.8 * (np.sin(2 * np.pi * phase) > 0)


def test_settling_sign_follows_the_frequency():
    # 1% a nanosecond: the first and last periods in 2..14 ns sit about 7 ns apart.
    time, voltage = chirp(0.01e9)
    rising = window_settling(time, voltage, 0.9, [(2e-9, 14e-9)])[0]
    assert rising == pytest.approx(0.067, abs=0.01)
    time, voltage = chirp(-0.01e9)
    falling = window_settling(time, voltage, 0.9, [(2e-9, 14e-9)])[0]
    assert falling == pytest.approx(-0.085, abs=0.01)


def test_settling_needs_two_periods():
    time, voltage = clock(100e6, 40e-9)
    with pytest.raises(MeasurementError):
        window_settling(time, voltage, 0.9, [(1e-9, 18e-9)])


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert window_means(time, time * 1e9, [(0, 10e-9), (2e-9, 4e-9)]) == pytest.approx([5.0, 3.0])


# SEARCH

def test_search_finds_the_nearest_band_and_trim():
    target = table(9, 3) * 1.001
    assert search(table, target) == (9, 3)


def test_search_keeps_the_nearer_neighbour_in_both_orders():
    below, above = table(5, 2), table(5, 3)
    assert search(table, below + 0.3 * (above - below)) == (5, 2)
    assert search(table, below + 0.7 * (above - below)) == (5, 3)


def test_search_band_is_taken_at_trim_middle():
    # Band 6 at trim 4 lies above the target, so band 5 is kept and trimmed up; a band search at
    # trim 0 would have kept band 6.
    target = table(6, 0) * 1.001
    assert search(table, target) == (5, 6)


def test_search_ends_at_the_top_and_bottom_codes():
    assert search(table, 1e12) == (15, 7)
    assert search(table, 1e3) == (0, 0)


def test_search_refuses_a_missing_frequency():
    with pytest.raises(MeasurementError):
        search(lambda band, trim: float("nan") if band == 8 else table(band, trim), 500e6)


# LOCAL GAIN

def test_lock_point_of_a_known_curve():
    def frequency(control):
        return 800e6 * (1 + 0.25 * (control - 0.9) - 0.05 * (control - 0.9) ** 2)
    controls = [0.86, 0.90, 0.94]
    control, gain = lock_point(controls, [frequency(c) for c in controls], 808e6)
    offset = (0.25 - np.sqrt(0.25 ** 2 - 4 * 0.05 * 0.01)) / (2 * 0.05)
    assert control == pytest.approx(0.9 + offset, abs=1e-6)
    expected = 800e6 * (0.25 - 0.1 * (control - 0.9)) / 808e6
    assert gain == pytest.approx(expected, rel=1e-6)


def test_lock_point_refuses_a_falling_curve():
    with pytest.raises(MeasurementError):
        lock_point([0.86, 0.90, 0.94], [810e6, 800e6, 790e6], 800e6)


def test_lock_point_refuses_a_short_list():
    with pytest.raises(MeasurementError):
        lock_point([0.86, 0.90], [790e6, 800e6], 800e6)


# OVERLAP, HOLD AND DRIFT

def test_overlap_takes_the_smallest_in_either_order():
    low = np.array([300, 320, 350, 380]) * 1e6
    high = np.array([340, 360, 385, 420]) * 1e6
    assert overlap(low, high) == pytest.approx(385 / 380 - 1)
    high_swapped = np.array([340, 355, 400, 420]) * 1e6
    assert overlap(low, high_swapped) == pytest.approx(355 / 350 - 1)


def test_overlap_is_negative_for_a_gap():
    assert overlap([300e6, 350e6], [340e6, 400e6]) == pytest.approx(340 / 350 - 1)


def test_hold_margin_on_either_side():
    assert hold_margin(760e6, 880e6, 800e6) == pytest.approx(760 / 796 * -1 + 1)
    assert hold_margin(700e6, 830e6, 800e6) == pytest.approx(830 / 804 - 1)
    assert hold_margin(820e6, 900e6, 800e6) < 0


def test_drift_is_half_the_spread():
    assert drift([810e6, 800e6, 790e6]) == pytest.approx(0.0125)
    assert drift([790e6, 810e6]) == pytest.approx(0.0125)
    with pytest.raises(MeasurementError):
        drift([800e6])


# TRANSITION TIMES

def ramps(rise, fall, period=1e-9, step=1e-12, low=0.1, high=1.7, stop=6e-9):
    """A trapezoid clock with linear edges of the given 0-100% durations."""
    time = np.arange(0, stop, step)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return time, low + (high - low) * np.where(phase < period / 2, up, 1 - down)


def test_transition_times_of_linear_edges():
    time, voltage = ramps(100e-12, 250e-12)
    rises = transition_times(time, voltage, 0.1, 1.7)
    falls = transition_times(time, voltage, 0.1, 1.7, rising=False)
    assert np.median(rises) == pytest.approx(80e-12, rel=0.02)
    assert np.median(falls) == pytest.approx(200e-12, rel=0.02)
    assert rises.size >= 5 and falls.size >= 5


def test_transition_times_need_a_swing():
    time, voltage = ramps(100e-12, 100e-12)
    with pytest.raises(MeasurementError):
        transition_times(time, voltage, 1.7, 0.1)
    with pytest.raises(MeasurementError):
        transition_times(time, np.full_like(time, 0.9), 0.1, 1.7)


def test_transition_times_refuse_a_garbled_waveform():
    time, voltage = ramps(100e-12, 100e-12)
    voltage[50] = np.nan
    with pytest.raises(MeasurementError):
        transition_times(time, voltage, 0.1, 1.7)


# DIVIDER INPUT STAGES OF THE RING BENCH

DIVIDER = """* netlist
.subckt divider vdd vss in_p in_n ratio0 reset feedback
XM1 a_p in_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM2 a_p in_p vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=0.5
XM5 a_n a_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM9 fin a_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XM20 q fin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM30 feedback q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cw1 fin vss 5f
Cw2 q vss 2f
.ends
"""


def cut(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return ring_bench.divider_input(path)


def test_divider_input_keeps_two_stages_and_their_wires(tmp_path):
    text = cut(tmp_path, DIVIDER)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["XM1", "XM2", "XM5", "XM9", "Cw1"]
    assert "W=0.5" in text.splitlines()[2]
    assert text.startswith(".subckt divider_input vdd vss in_p in_n")


def test_divider_input_needs_a_divider(tmp_path):
    with pytest.raises(RuntimeError):
        cut(tmp_path, DIVIDER.replace("subckt divider ", "subckt counter "))


def test_divider_input_refuses_a_channel_on_the_input(tmp_path):
    with pytest.raises(RuntimeError):
        cut(tmp_path, DIVIDER.replace("XM30 feedback q vss", "XM30 feedback q in_n"))
