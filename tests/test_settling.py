import numpy as np
import pytest

from karvel.edges import MeasurementError
from karvel.settling import agreement, drift, edge_index, line, node_charge, settle_time, stall, whole

PERIOD = 20e-9
KAPPA = 8e-4                 # integral path of the acquisition loop per reference cycle


def linear_loop(start, cycles, proportional=0.06, kappa=KAPPA):
    """Phase error of a sampled type-2 loop after a phase step: the proportional path takes a share of
    the error each cycle and the integral path accumulates it."""
    error = np.empty(cycles)
    error[0] = start
    frequency = 0.0
    for k in range(1, cycles):
        frequency += kappa * error[k - 1]
        error[k] = error[k - 1] - proportional * error[k - 1] - frequency
    return error


def staircase(levels, length):
    return np.repeat(np.asarray(levels, dtype=float), length)


# SETTLING TIME

def test_settle_time_of_an_exponential():
    times = np.arange(200) * PERIOD
    error = 2e-9 * np.exp(-times / 1e-6)
    # 2 ns falls under 100 ps after ln(20) us
    assert settle_time(times, error, 100e-12) == pytest.approx(np.log(20) * 1e-6, abs=PERIOD)
    assert settle_time(times, error, 50e-12) == pytest.approx(np.log(40) * 1e-6, abs=PERIOD)


def test_settle_time_waits_for_the_last_excursion_of_either_sign():
    times = np.arange(100) * PERIOD
    error = np.zeros(100)
    error[30], error[60] = 150e-12, -150e-12
    assert settle_time(times, error, 100e-12) == pytest.approx(times[61])
    error[30], error[60] = -150e-12, 150e-12
    assert settle_time(times, error, 100e-12) == pytest.approx(times[61])


def test_settle_time_fails_when_never_settled():
    times = np.arange(50) * PERIOD
    with pytest.raises(MeasurementError):
        settle_time(times, np.full(50, 200e-12), 100e-12)


def test_drift_is_last_less_first_of_the_window():
    times = np.arange(40) * PERIOD
    error = np.linspace(0, 39e-12, 40)
    assert drift(times, error, 20) == pytest.approx(19e-12)
    assert drift(times, -error, 20) == pytest.approx(-19e-12)


# STALL CHECK

def test_a_linear_loop_never_stalls():
    error = linear_loop(2e-9, 250)
    assert stall(error, KAPPA) == (0, -1)


def test_a_staircase_stalls():
    # finding 25 of the loop review: flat for 0.3 to 0.6 us, then a jump
    error = staircase([-420e-12, -330e-12, -65e-12], 20)
    length, first = stall(error, KAPPA)
    assert length == 20
    assert first in (0, 20)


def test_the_longest_stall_is_found_in_either_order():
    error = np.concatenate([staircase([300e-12], 15), staircase([200e-12], 30)])
    assert stall(error, KAPPA)[0] == 30
    assert stall(error[::-1], KAPPA)[0] == 30


def test_a_flat_error_near_zero_is_no_stall():
    assert stall(np.full(100, 0.05e-12), KAPPA) == (0, -1)


def test_a_slow_turning_point_is_no_stall():
    # an extremum of 65 ps flattens for about 2 * flat / (KAPPA * 65 ps) edges
    k = np.arange(-20, 21)
    error = 65e-12 - 0.5 * KAPPA * 65e-12 * k ** 2
    assert stall(error, KAPPA) == (0, -1)


def test_stall_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        stall([1e-12, np.nan, 2e-12, 3e-12], KAPPA)
    with pytest.raises(MeasurementError):
        stall([1e-12, 2e-12], KAPPA)
    with pytest.raises(MeasurementError):
        stall(np.zeros(10), 0.0)


# AGREEMENT

def edges(count):
    return np.arange(count)


def test_agreement_of_a_ten_percent_gain_error():
    error = linear_loop(2e-9, 75)
    assert agreement(edges(75), 1.1 * error, edges(75), error) == pytest.approx(10.0)


def test_agreement_catches_a_factor_of_two_and_a_swapped_sign():
    error = linear_loop(2e-9, 75)
    assert agreement(edges(75), 2 * error, edges(75), error) == pytest.approx(100.0)
    assert agreement(edges(75), -error, edges(75), error) == pytest.approx(200.0)


def test_agreement_takes_the_worst_edge_in_either_order():
    transistors = np.zeros(50)
    transistors[0] = 1e-9
    model = transistors.copy()
    model[10], model[40] = 100e-12, -300e-12
    assert agreement(edges(50), model, edges(50), transistors) == pytest.approx(30.0)
    model[10], model[40] = -300e-12, 100e-12
    assert agreement(edges(50), model, edges(50), transistors) == pytest.approx(30.0)


def test_agreement_is_a_share_of_the_transistors_peak():
    transistors = np.array([0.0, 1e-9, 0.5e-9])
    model = np.array([0.0, 0.8e-9, 0.5e-9])
    assert agreement(edges(3), model, edges(3), transistors) == pytest.approx(20.0)
    assert agreement(edges(3), transistors, edges(3), model) == pytest.approx(25.0)


def test_agreement_compares_the_same_edges_where_the_model_drops_one():
    transistors = np.linspace(1e-9, -1e-9, 21)
    model = transistors + 10e-12
    model[5] = 5e-9                                     # at an edge the model does not hold
    kept = np.delete(edges(21), 5)
    assert agreement(kept, np.delete(model, 5), edges(21), transistors) == pytest.approx(1.0)
    # shifted by one edge, the same trajectories disagree
    assert agreement(kept + 1, np.delete(model, 5), edges(21), transistors) > 9


def test_agreement_refuses_missing_or_garbled_trajectories():
    with pytest.raises(MeasurementError):
        agreement([], [], [], [])
    with pytest.raises(MeasurementError):
        agreement(edges(2), [1e-9, 2e-9], edges(1), [1e-9])
    with pytest.raises(MeasurementError):
        agreement(edges(2), [1e-9, np.nan], edges(2), [1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        agreement(edges(2), [1e-9, 2e-9], edges(2), [0.0, 0.0])
    with pytest.raises(MeasurementError):
        agreement(edges(5)[:2], [1e-9, 2e-9], edges(5), np.full(5, 1e-9))


def test_edges_fall_whole_periods_apart():
    times = np.arange(10) * PERIOD
    assert list(whole(times, PERIOD)) == list(range(10))
    assert list(edge_index(np.delete(times, 4), PERIOD)) == [0, 1, 2, 3, 5, 6, 7, 8, 9]
    with pytest.raises(MeasurementError):
        whole(np.delete(times, 4), PERIOD)
    with pytest.raises(MeasurementError):
        edge_index(times[::-1], PERIOD)
    with pytest.raises(MeasurementError):
        edge_index(times + np.linspace(0, 0.4, 10) * PERIOD, PERIOD)


# CHARGE INTO A NODE

def filter_node(charge, capacitance=4e-12, resistance=2e3, width=0.2e-9, step=2e-12, length=30e-9):
    """A node with a capacitor to ground and a resistor to 0 V, fed a current pulse at 1 ns."""
    time = np.arange(0, length, step)
    node = np.zeros_like(time)
    for index in range(1, time.size):
        pumped = charge / width if 1e-9 <= time[index] < 1e-9 + width else 0.0
        node[index] = node[index - 1] + step * (pumped - node[index - 1] / resistance) / capacitance
    return time, node, np.zeros_like(time)


def test_node_charge_of_a_pulse():
    time, node, foot = filter_node(1e-15)
    assert node_charge(time, node, foot, 0.5e-9, 25e-9, 4e-12, 2e3) == pytest.approx(1e-15, rel=0.01)
    assert node_charge(time, -node, foot, 0.5e-9, 6e-9, 4e-12, 2e3) == pytest.approx(-1e-15, rel=0.01)


def test_node_charge_needs_both_paths():
    time, node, foot = filter_node(1e-15)
    # half the capacitance or twice the resistance leaves a visible share out
    assert node_charge(time, node, foot, 0.5e-9, 6e-9, 2e-12, 2e3) < 0.8e-15
    assert node_charge(time, node, foot, 0.5e-9, 6e-9, 4e-12, 4e3) < 0.8e-15


def test_node_charge_refuses_a_window_outside_the_record():
    time, node, foot = filter_node(1e-15)
    with pytest.raises(MeasurementError):
        node_charge(time, node, foot, 0.5e-9, 40e-9, 4e-12, 2e3)
    with pytest.raises(MeasurementError):
        node_charge(time, node, foot, 5e-9, 1e-9, 4e-12, 2e3)
    node[50] = np.nan
    with pytest.raises(MeasurementError):
        node_charge(time, node, foot, 0.5e-9, 25e-9, 4e-12, 2e3)


def test_line_in_either_order():
    assert line((250e-12, 4.8e-15), (-250e-12, -2.8e-15)) == pytest.approx((15.2e-6, 1e-15))
    assert line((-250e-12, -2.8e-15), (250e-12, 4.8e-15)) == pytest.approx((15.2e-6, 1e-15))
    assert line((250e-12, -2.8e-15), (-250e-12, 4.8e-15)) == pytest.approx((-15.2e-6, 1e-15))
    with pytest.raises(MeasurementError):
        line((1.0, 2.0), (1.0, 3.0))
    with pytest.raises(MeasurementError):
        line((1.0, np.nan), (2.0, 3.0))
