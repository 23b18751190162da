import copy
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from karvel import analysis
from karvel.core import Core, Pins
from karvel.parameters import CHARGE_TABLES, ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
PHASES = [-1e-9, -200e-12, -20e-12, 0.0, 20e-12, 200e-12, 1e-9]
VOLTAGES = [0.5, 0.9, 1.3]
CODES = [8, 16]


@pytest.fixture
def parameters():
    return Parameters.load(CASES / "core.json")


def measured(parameters, gain=1.3, zero=1e-15):
    """Charge tables of a PFD and pumps that deliver gain times their DC current per unit phase error, and
    a standing charge in phase."""
    core = Core(parameters)
    result = copy.deepcopy(parameters)
    result.charge = {"codes": CODES, "voltage": VOLTAGES, "phase": PHASES}
    for table in CHARGE_TABLES:
        result.charge[table] = [[[zero + gain * core.dc_gain(table, code, voltage) * phase for phase in PHASES]
                                 for voltage in VOLTAGES] for code in CODES]
    result.check()
    return result


# TABLES

def test_charge_reads_the_tables_at_their_points(parameters):
    core = Core(measured(parameters))
    for phase in PHASES:
        expected = 1e-15 + 1.3 * 8e-6 * phase
        assert core.charge("proportional_acquire", 8, 0.9, phase) == pytest.approx(expected, rel=1e-9, abs=1e-21)
        # the fired table keeps only its change with phase; in phase it gives the DC pulses, zero here
        fired = core.charge("integral_fire", 16, 0.9, phase)
        assert fired == pytest.approx(1.3 * 16 * 0.1e-7 * phase, rel=1e-9, abs=1e-24)


def test_charge_between_and_beyond_the_table(parameters):
    core = Core(measured(parameters))
    between = core.charge("proportional_acquire", 16, 0.9, 110e-12)
    assert between == pytest.approx(1e-15 + 1.3 * 16e-6 * 110e-12, rel=1e-9)
    # beyond 1 ns only the DC current adds
    beyond = core.charge("proportional_acquire", 16, 0.9, 3e-9)
    assert beyond == pytest.approx(1e-15 + 1.3 * 16e-6 * 1e-9 + 16e-6 * 2e-9, rel=1e-9)
    early = core.charge("proportional_acquire", 16, 0.9, -3e-9)
    assert early == pytest.approx(1e-15 - 1.3 * 16e-6 * 1e-9 - 16e-6 * 2e-9, rel=1e-9)


def test_charge_follows_code_between_the_measured_ones(parameters):
    core = Core(measured(parameters))
    assert core.charge("proportional_acquire", 12, 0.9, 200e-12) == pytest.approx(1e-15 + 1.3 * 12e-6 * 200e-12)
    # below the lowest code, straight to nothing at code 0
    assert core.charge("proportional_acquire", 4, 0.9, 0.0) == pytest.approx(0.5e-15, rel=1e-9)


def test_small_signal_gain_is_the_slope_about_zero(parameters):
    parameters = measured(parameters, gain=1.25)
    core = Core(parameters)
    assert core.charge_gain("proportional_acquire", 16, 0.9) == pytest.approx(1.25 * 16e-6, rel=1e-9)
    assert core.dc_gain("proportional_acquire", 16, 0.9) == pytest.approx(16e-6, rel=1e-9)
    point = analysis.operating_point(parameters, True, 16, 0, 4, 10)
    assert point.proportional == pytest.approx(1.25 * 16e-6, rel=1e-9)
    assert point.integral_pump == pytest.approx(1.25 * 16e-6, rel=1e-9)
    track = analysis.operating_point(parameters, False, 16, 0, 4, 10)
    assert track.proportional == pytest.approx(1.25 * 16 * 32e-9, rel=1e-9)
    assert track.integral_pump == pytest.approx(1.25 * 16 * 10e-9 / 16, rel=1e-9)


# ONE COMPARISON IN THE LOOP

def comparison(parameters, error, acquire=True):
    """C1 after one comparison with the given phase error, in acquisition at code 16, and the error read."""
    core = Core(parameters)
    core.set_state(integral=0.9, control=0.9)
    held = Pins(enable=True, acquire=acquire, fire=not acquire, pump_code=16, band=0, trim=4, ratio=10,
                divider_reset=True)
    core.step(held, 5)
    closed = dataclasses.replace(held, divider_reset=False, pfd_enable=True)
    trial = copy.deepcopy(core)
    natural = trial.run(closed, 3).phase_error
    core.shift_reference(natural[np.isfinite(natural)][0] - error)
    before = core.state.copy()
    trace = core.run(closed, 2)
    return trace.integral[-1] - before[0], trace.phase_error[np.isfinite(trace.phase_error)][0]


@pytest.mark.parametrize("error", [150e-12, -150e-12, 600e-12])
def test_the_model_delivers_the_measured_charge_of_each_comparison(parameters, error):
    # a ring that ignores its control keeps every later edge where it was in both models
    parameters.ring["frequency"][0] = [500e6] * len(parameters.ring["control"])
    table = measured(parameters, gain=1.3, zero=2e-15)
    with_table, seen = comparison(table, error)
    dc, seen_dc = comparison(parameters, error)
    assert seen == pytest.approx(error, abs=1e-15) and seen_dc == pytest.approx(error, abs=1e-15)
    # both pumps run 16 uA; the table adds 0.3 of the DC charge beyond the pulses and 2 fC in phase
    expected = (2e-15 + 0.3 * 16e-6 * error) / parameters.c1
    assert with_table - dc == pytest.approx(expected, rel=2e-3)


def test_a_table_of_the_dc_pulses_changes_nothing(parameters):
    core = Core(parameters)
    same = copy.deepcopy(parameters)
    same.charge = {"codes": CODES, "voltage": VOLTAGES, "phase": PHASES}
    for table in CHARGE_TABLES:
        same.charge[table] = [[[core.charge(table, code, voltage, phase) for phase in PHASES]
                               for voltage in VOLTAGES] for code in CODES]
    assert comparison(same, 300e-12)[0] == pytest.approx(comparison(parameters, 300e-12)[0], rel=1e-9)


def test_garbled_charge_tables_fail(parameters):
    good = measured(parameters).to_dict()
    cases = []
    no_zero = copy.deepcopy(good)
    no_zero["charge"]["phase"] = [-1e-9, -200e-12, -20e-12, 1e-12, 20e-12, 200e-12, 1e-9]
    cases.append(no_zero)
    short = copy.deepcopy(good)
    short["charge"]["proportional_track"][0][1] = short["charge"]["proportional_track"][0][1][:-1]
    cases.append(short)
    falling = copy.deepcopy(good)
    falling["charge"]["integral_acquire"][1][2] = list(reversed(falling["charge"]["integral_acquire"][1][2]))
    cases.append(falling)
    missing = copy.deepcopy(good)
    del missing["charge"]["integral_fire"]
    cases.append(missing)
    code = copy.deepcopy(good)
    code["charge"]["codes"] = [8, 32]
    cases.append(code)
    for data in cases:
        with pytest.raises(ParameterError):
            Parameters.from_dict(data)


# RING AT THE LOCK POINT

def test_ring_takes_its_lock_points_at_their_band_and_trim(parameters):
    lock = {"band": 0, "trim": 6, "control": [0.84, 0.9, 0.96], "frequency": [505e6, 512e6, 520e6]}
    parameters.ring_lock = lock
    core = Core(parameters)
    # within the resampling on the model's 25 mV grid
    for control, frequency in zip(lock["control"], lock["frequency"]):
        assert core.oscillator(0, 6, control) == pytest.approx(frequency, rel=5e-6)
    # the local slope lies between the two chords either side
    slope = (core.oscillator(0, 6, 0.901) - core.oscillator(0, 6, 0.899)) / 2e-3
    assert 7e6 / 0.06 < slope < 8e6 / 0.06
    # away from the lock points, and at other trims, the table holds
    assert core.oscillator(0, 6, 1.5) == pytest.approx(560e6 * 1.02, rel=1e-12)
    assert core.oscillator(0, 4, 0.9) == pytest.approx(500e6, rel=1e-12)


def test_ring_takes_a_curve_at_each_band_and_trim_of_a_list(parameters):
    curves = [{"band": 0, "trim": 6, "control": [0.84, 0.9, 0.96], "frequency": [505e6, 512e6, 520e6]},
              {"band": 0, "trim": 5, "control": [0.84, 0.9, 0.96], "frequency": [495e6, 502e6, 510e6]}]
    parameters.ring_lock = curves
    core = Core(parameters)
    for curve in curves:
        for control, frequency in zip(curve["control"], curve["frequency"]):
            assert core.oscillator(0, curve["trim"], control) == pytest.approx(frequency, rel=5e-6)
    assert core.oscillator(0, 4, 0.9) == pytest.approx(500e6, rel=1e-12)


def test_garbled_lock_points_fail(parameters):
    data = parameters.to_dict()
    twice = {"band": 0, "trim": 0, "control": [0.8, 0.9], "frequency": [1e8, 2e8]}
    for lock in ([], [twice, twice], [twice, {"band": 0, "trim": 1}],
                 {"band": 16, "trim": 0, "control": [0.8, 0.9], "frequency": [1e8, 2e8]},
                 {"band": 0, "trim": 0, "control": [0.9, 0.8], "frequency": [1e8, 2e8]},
                 {"band": 0, "trim": 0, "control": [0.8, 0.9], "frequency": [1e8]},
                 {"band": 0, "trim": 0, "control": [0.8, 0.9]}):
        with pytest.raises(ParameterError):
            Parameters.from_dict(dict(data, ring_lock=lock))
