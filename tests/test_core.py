import json
import math
from pathlib import Path

import numpy as np
import pytest

from karvel import engine
from karvel.core import Core, Pins
from karvel.parameters import ParameterError, Parameters

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


@pytest.fixture
def parameters():
    return Parameters.load(CASES / "core.json")


def settled(parameters, control=0.9, **pins):
    core = Core(parameters)
    core.set_state(integral=control, control=control)
    held = Pins(enable=True, band=0, trim=4, **pins)
    core.step(held, 5)
    return core, held


# OSCILLATOR AND PRESCALER

def test_free_running_ring_keeps_its_table_frequency(parameters):
    core, pins = settled(parameters, control=1.2)
    start = core.step(pins, 1).cycles
    reading = core.step(pins, 50)
    assert reading.frequency == pytest.approx(530e6, rel=1e-9)
    assert reading.cycles - start == pytest.approx(530e6 * 50 * PERIOD, rel=1e-12)
    assert core.oscillator(3, 4, 0.9) == pytest.approx(500e6 * 1.05**3)
    assert core.oscillator(0, 7, 0.9) == pytest.approx(500e6 * 1.03)


def test_prescaler_counts_while_the_gate_is_open_and_holds(parameters):
    # 503 MHz keeps the ring's edges away from the reference edges
    core, pins = settled(parameters, control=0.93)
    start = core.step(pins, 1).count
    pins.count_enable = True
    core.step(pins, 1)
    open_count = core.step(pins, 15).count
    pins.count_enable = False
    closed = core.step(pins, 1).count
    held = core.step(pins, 7).count
    # 320 ns open is 160.96 ring cycles, and the last reading came 1 ns before the gate closed
    assert (closed - start) % 64 in (160 % 64, 161 % 64)
    assert held == closed
    assert (open_count - start) % 64 in (160 % 64, 161 % 64)


def test_gate_delay_of_one_ring_period_costs_one_count(parameters):
    def first_count(delay):
        parameters.count_gate_delay = delay
        core, pins = settled(parameters, control=0.93)
        pins.count_enable = True
        return core.step(pins, 1).count

    for delay in (0.1e-9, 0.7e-9, 1.3e-9):
        assert first_count(delay) - first_count(delay + 1 / 503e6) == 1


# FILTER AND PHASE BETWEEN EVENTS

def derivative(parameters, values, up, down):
    v1, vc, vb = values
    g = 1 / parameters.r1_acquire
    pump = 15e-6
    integral = pump * (up - down)
    control = pump * (up - down)
    dump = 2 * ((1 - up) * pump - (1 - down) * pump)
    dv1 = integral / parameters.c1
    dvc = (control + g * (vb - vc)) / parameters.c2
    dvb = (1e-3 * (v1 - vb) + g * (vc - vb) + dump) / parameters.buffer_capacitance
    return np.array([dv1, dvc, dvb])


def test_filter_closed_form_matches_fine_integration(parameters):
    core, pins = settled(parameters, pump_code=15)
    state = core.state.copy()
    state[engine.X_V1], state[engine.X_VC], state[engine.X_VB] = 0.9, 0.93, 0.88
    state[engine.X_UP], state[engine.X_DOWN] = 1.0, 0.0
    active = core.active.copy()
    active[engine.P_ACQUIRE] = 1
    active[engine.P_PUMP_CODE] = 15
    k = np.empty(engine.COEFFICIENTS)
    engine.coefficients(state, active, core.scalars, core.voltage_tables, core.pump_tables,
                        core.modulation_table, PERIOD, k)

    values = np.array([0.9, 0.93, 0.88])
    step = 2e-14
    t = 0.0
    checks = {int(round(x / step)): x for x in (0.1e-9, 1e-9, 5e-9)}
    for n in range(1, max(checks) + 1):
        k1 = derivative(parameters, values, 1, 0)
        k2 = derivative(parameters, values + 0.5 * step * k1, 1, 0)
        k3 = derivative(parameters, values + 0.5 * step * k2, 1, 0)
        k4 = derivative(parameters, values + step * k3, 1, 0)
        values = values + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += step
        if n in checks:
            when = checks[n]
            assert engine.integral_at(k, when) == pytest.approx(values[0], abs=1e-9)
            assert engine.control_at(k, when) == pytest.approx(values[1], abs=1e-9)
            assert engine.buffer_at(k, when) == pytest.approx(values[2], abs=1e-9)


def test_phase_quadrature_is_good_to_a_femtosecond(parameters):
    core, pins = settled(parameters, pump_code=31)
    state = core.state.copy()
    state[engine.X_V1], state[engine.X_VC], state[engine.X_VB] = 0.9, 0.95, 0.80
    state[engine.X_UP] = 1.0
    active = core.active.copy()
    active[engine.P_PUMP_CODE] = 31
    k = np.empty(engine.COEFFICIENTS)
    engine.coefficients(state, active, core.scalars, core.voltage_tables, core.pump_tables,
                        core.modulation_table, PERIOD, k)
    values = core.ring_values[0, 4]
    slopes = core.ring_slopes[0, 4]
    quick = engine.phase_between(k, 0.0, PERIOD, values, slopes, core.scalars)

    # Simpson's rule on a fine grid, denser where the buffer's transient is fast
    times = np.unique(np.concatenate([np.linspace(0, 2e-9, 400001), np.linspace(2e-9, PERIOD, 200001)]))
    first = np.array([engine.frequency(values, slopes, core.scalars, engine.control_at(k, x)) for x in times[:400001]])
    second = np.array([engine.frequency(values, slopes, core.scalars, engine.control_at(k, x)) for x in times[400000:]])

    def simpson(x, y):
        h = x[1] - x[0]
        return h / 3 * (y[0] + y[-1] + 4 * y[1:-1:2].sum() + 2 * y[2:-1:2].sum())

    fine = simpson(times[:400001], first) + simpson(times[400000:], second)
    assert abs(quick - fine) / 500e6 < 1e-16


def test_feedback_edges_come_every_n_cycles_after_release(parameters):
    core, pins = settled(parameters, control=0.9, divider_reset=True)
    pins.divider_reset = False
    release = core.time
    phase = core.state[engine.X_PHASE]
    core.step(pins, 1)
    reading = core.step(pins, 1)
    # 500 MHz and N = 16: the 16th whole edge after release, then the divider's delay
    edge = release + (16 + math.floor(phase) - phase) / 500e6 + 0.5e-9
    assert reading.phase_error == pytest.approx(edge - (release + 40e-9), abs=1e-16)


# BIAS, PRESET, CALIBRATION LEG AND MODULATION PUMP

def test_ready_follows_enable_after_the_bias_delay(parameters):
    core = Core(parameters)
    pins = Pins(enable=True)
    assert not core.step(pins, 1).ready
    assert core.step(pins, 1).ready
    pins.enable = False
    assert not core.step(pins, 1).ready


def test_preset_pulls_c1_to_mid_range_with_its_time_constant(parameters):
    core = Core(parameters)
    reading = core.step(Pins(preset=True), 5)
    assert reading.integral == pytest.approx(0.9 * (1 - math.exp(-100e-9 / 100e-9)), rel=1e-6)


def test_calibration_leg_slews_both_ways(parameters):
    core, pins = settled(parameters, control=0.9)
    start = core.step(pins, 1).integral
    pins.calibrate_up = True
    up = core.step(pins, 20).integral
    pins.calibrate_up, pins.calibrate_down = False, True
    down = core.step(pins, 10).integral
    assert up - start == pytest.approx(30e-6 * 400e-9 / 75e-12, rel=1e-9)
    assert down - up == pytest.approx(-30e-6 * 200e-9 / 75e-12, rel=1e-9)


def test_modulation_pump_follows_code_direction_and_chop(parameters):
    core, pins = settled(parameters, control=0.9)
    pins.modulation_enable, pins.modulation_code = True, 128
    changes = []
    for chop in (False, True):
        for rise in (True, False):
            pins.chop, pins.modulation_raise = chop, rise
            before = core.step(pins, 1).integral
            changes.append(core.step(pins, 256).integral - before)
    unit = 128 * 256 * PERIOD / 75e-12
    assert changes == pytest.approx([6e-9 * unit, -6e-9 * unit, 6.06e-9 * unit, -5.94e-9 * unit], rel=1e-9)


def test_modulation_pump_follows_its_voltage_scale(parameters):
    parameters.modulation["voltage"] = [0.5, 1.3]
    parameters.modulation["scale"] = [0.5, 2.1]
    steps = {}
    for control in (0.6, 1.2):
        core, pins = settled(parameters, control=control)
        pins.modulation_enable, pins.modulation_code, pins.modulation_raise = True, 128, control > 1
        before = core.step(pins, 1).integral
        steps[control] = core.step(pins, 1).integral - before
    unit = 128 * 6e-9 * PERIOD / 75e-12
    assert steps[0.6] == pytest.approx(-0.7 * unit, rel=1e-3)
    assert steps[1.2] == pytest.approx(1.9 * unit, rel=1e-3)


@pytest.mark.parametrize("hold_time", [1.0, 1e-9])
def test_modulation_pump_follows_c1_through_its_hold_time(parameters, hold_time):
    parameters.modulation["voltage"] = [0.5, 1.3]
    parameters.modulation["scale"] = [0.5, 2.1]
    parameters.modulation_hold_time = hold_time
    core, pins = settled(parameters, control=0.9)
    pins.modulation_enable, pins.modulation_code, pins.modulation_raise = True, 128, True
    before = core.step(pins, 1).integral
    rise = core.step(pins, 256).integral - before
    unit = 128 * 6e-9 * PERIOD / 75e-12
    if hold_time > 1e-3:
        # held at the C1 of the DAC's start, so the ramp stays straight
        assert rise == pytest.approx(1.3 * 256 * unit, rel=1e-3)
    else:
        # followed at once, the current grows as C1 rises: dV/dt = k (1.3 + 2 (V - 0.9))
        growth = 2.0 * unit / PERIOD
        assert rise == pytest.approx(1.3 / 2.0 * (math.exp(growth * 256 * PERIOD) - 1), rel=2e-2)


def test_modulation_pump_copy_follows_c1_while_the_dac_is_off(parameters):
    parameters.modulation_hold_time = 1.0
    core, pins = settled(parameters, control=0.9)
    pins.calibrate_up = True
    core.step(pins, 20)
    assert core.state[engine.X_HELD] == pytest.approx(core.state[engine.X_V1], abs=1e-12)


def test_modulation_scale_must_be_positive(parameters):
    data = parameters.to_dict()
    data["modulation"]["scale"] = [0.0]
    with pytest.raises(ParameterError):
        Parameters.from_dict(data)


def test_fire_takes_effect_at_the_falling_edge(parameters):
    core, pins = settled(parameters, control=0.9, pump_code=31, acquire=False, pfd_enable=True,
                         divider_reset=True)
    # with the divider held the PFD's up output stays high from the next reference edge
    before = core.step(pins, 1).integral
    pins.fire = True
    half = core.step(pins, 1).integral
    pins.fire = False
    whole = core.step(pins, 1).integral
    current = 31 * 10e-9
    assert half - before == pytest.approx(current * PERIOD / 2 / 75e-12, rel=1e-9)
    assert whole - before == pytest.approx(current * PERIOD / 75e-12, rel=1e-9)


def test_modulation_pins_change_at_the_falling_edge(parameters):
    core, pins = settled(parameters, control=0.9)
    before = core.step(pins, 1).integral
    pins.modulation_enable, pins.modulation_raise, pins.modulation_code = True, True, 255
    half = core.step(pins, 1).integral
    pins.modulation_raise = False
    back = core.step(pins, 1).integral
    current = 255 * 6e-9
    assert half - before == pytest.approx(current * PERIOD / 2 / 75e-12, rel=1e-9)
    assert back == pytest.approx(half, abs=1e-12)


def test_long_standby_leaks_c1(parameters):
    core = Core(parameters.hot())
    core.set_state(integral=0.9, control=0.9)
    reading = core.step(Pins(), 50_000)
    assert reading.time == pytest.approx(1e-3)
    assert reading.integral == pytest.approx(0.9 - 1e-9 * 1e-3 / 75e-12, rel=1e-9)
    # a second with a nanoampere out of 75 pF would take it 13 V down, but the rail stops it
    reading = core.step(Pins(), 50_000_000)
    assert -1e-3 < reading.integral <= 0.0


def test_output_clock_needs_enable_and_the_ring(parameters):
    core = Core(parameters)
    assert not core.step(Pins(output_enable=True), 1).output_clock
    assert core.step(Pins(enable=True, output_enable=True), 5).output_clock
    assert not core.step(Pins(enable=True), 1).output_clock


# CLOSED LOOP

def test_phase_step_is_corrected_with_the_right_sign(parameters):
    core, pins = settled(parameters, control=0.9, pump_code=16, pfd_enable=True, ratio=10)
    core.step(pins, 3000)
    core.shift_reference(-300e-12)
    errors = [core.step(pins, 1).phase_error for _ in range(300)]
    assert errors[1] == pytest.approx(300e-12, abs=20e-12)
    assert errors[5] < errors[1]
    assert abs(errors[-1]) < 5e-12


def test_frequency_step_moves_the_ring(parameters):
    core, pins = settled(parameters, control=0.9, pump_code=16, pfd_enable=True, ratio=10)
    core.step(pins, 2000)
    core.reference_period = PERIOD / 1.002
    reading = core.step(pins, 4000)
    assert reading.frequency == pytest.approx(500e6 * 1.002, rel=1e-5)


# BAD INPUTS

def test_pins_outside_their_range_fail(parameters):
    core = Core(parameters)
    for bad in (Pins(ratio=7), Pins(band=16), Pins(pump_code=-1), Pins(modulation_code=256), Pins(trim=1.5)):
        with pytest.raises(ValueError):
            core.step(bad)


def test_garbled_or_missing_parameters_fail(parameters, tmp_path):
    data = json.loads((CASES / "core.json").read_text())
    broken = dict(data)
    del broken["c1"]
    with pytest.raises(ParameterError):
        Parameters.from_dict(broken)
    with pytest.raises(ParameterError):
        Parameters.from_dict(dict(data, r1_track=-1.0))
    with pytest.raises(ParameterError):
        Parameters.from_dict(dict(data, pfd_reset=float("nan")))
    with pytest.raises(ParameterError):
        Parameters.from_dict(dict(data, surplus=1))
    ring = json.loads(json.dumps(data["ring"]))
    ring["frequency"] = ring["frequency"][:15]
    with pytest.raises(ParameterError):
        Parameters.from_dict(dict(data, ring=ring))
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "core.json").read_text()[:-40])
    with pytest.raises(ParameterError):
        Parameters.load(path)
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "missing.json")


def test_saved_parameters_read_back_with_their_source_first(parameters, tmp_path):
    path = tmp_path / "copy.json"
    parameters.save(path)
    assert path.read_text().splitlines()[0].startswith('{"source": ')
    assert Parameters.load(path) == parameters
