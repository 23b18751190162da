import math
from dataclasses import dataclass

import numpy as np

from . import engine
from .core import Core


# The fired integral pump moves under 2 aC at 20 ps, a few tenths of an aC above the transient's own error,
# so the gains are taken across +-50 ps, where the proportional pump's is 1 to 2% above its +-20 ps figure.
SMALL_SIGNAL = 50e-12


@dataclass
class Operating:
    """Small-signal figures of the loop at one lock point."""
    acquire: bool
    ratio: int
    reference_period: float
    control: float
    integral: float
    kv: float                   # Hz/V at the lock point
    proportional: float         # charge per unit phase error at small errors, A
    integral_pump: float        # the same, mean over a reference cycle, A
    r1: float
    c1: float
    c2: float
    buffer_capacitance: float
    gm: float


def operating_point(parameters, acquire, pump_code, band, trim, ratio, reference_period=20e-9, core=None):
    """Figures at the control voltage where the ring runs at N times the reference."""
    core = core or Core(parameters, reference_period)
    target = ratio / reference_period
    control = core.control_for(band, trim, target)
    step = 1e-3
    kv = (core.oscillator(band, trim, control + step) - core.oscillator(band, trim, control - step)) / (2 * step)

    # C1 sits a buffer offset below the control node in lock
    grid = np.linspace(0.0, parameters.vdd, core.voltage_tables.shape[1])
    offset = float(np.interp(control, grid, core.voltage_tables[engine.V_OFFSET]))
    integral = control - offset
    gm = float(np.interp(integral, parameters.buffer["voltage"], parameters.buffer["gm"]))

    # PFD and pumps together, from the transient charge tables where the parameters hold them
    if acquire:
        proportional = core.charge_gain("proportional_acquire", pump_code, control, SMALL_SIGNAL)
        integral_pump = core.charge_gain("integral_acquire", pump_code, integral, SMALL_SIGNAL)
        r1 = parameters.r1_acquire
    else:
        proportional = core.charge_gain("proportional_track", pump_code, control, SMALL_SIGNAL)
        # fired one reference cycle in 16
        integral_pump = core.charge_gain("integral_fire", pump_code, integral, SMALL_SIGNAL) / 16
        r1 = parameters.r1_track
    return Operating(acquire, ratio, reference_period, control, integral, kv, proportional, integral_pump, r1,
                     parameters.c1, parameters.c2, parameters.buffer_capacitance, gm)


def calibrated_loop(parameters, ratio, band, trim, pump_code, reference_period=20e-9):
    """Unity-gain frequency (Hz) and phase margin (degrees) of both modes at the codes that calibration chose."""
    core = Core(parameters, reference_period)
    figures = {}
    for mode, acquire in (("acquire", True), ("track", False)):
        point = operating_point(parameters, acquire, pump_code, band, trim, ratio, reference_period, core)
        figures[mode] = crossover(point)
    return figures


def filter_impedance(point, s):
    """Control voltage per unit of phase error (in seconds), both pumps and their dumps on the buffer."""
    s = np.asarray(s, dtype=complex)
    g = 1.0 / point.r1
    proportional = point.proportional / point.reference_period
    integral_pump = point.integral_pump / point.reference_period
    v1 = integral_pump / (s * point.c1)
    a11 = s * point.c2 + g
    a22 = s * point.buffer_capacitance + g + point.gm
    right_c = proportional
    right_b = point.gm * v1 - proportional - integral_pump
    return (a22 * right_c + g * right_b) / (a11 * a22 - g * g)


def open_loop(point, frequencies, sampling=True):
    """Open-loop gain at the given frequencies. With sampling, the PFD's half-period delay is kept."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    gain = point.kv * point.reference_period / point.ratio * filter_impedance(point, s) / s
    if sampling:
        gain = gain * np.exp(-s * point.reference_period / 2)
    return gain


def crossover(point, sampling=True):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    low, high = 1.0, 0.5 / point.reference_period
    if abs(open_loop(point, [low], sampling)[0]) < 1 or abs(open_loop(point, [high], sampling)[0]) > 1:
        raise ValueError("the open-loop gain does not cross unity below half the reference")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(point, [middle], sampling)[0]) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(point, [unity], sampling)[0]))
    return unity, margin


def phase_step(point, step, times):
    """Phase error (s, feedback late positive) after the reference moves earlier by step at time 0, from
    the averaged loop with C1, control, buffer output and the phase error as states."""
    g = 1.0 / point.r1
    proportional = point.proportional / point.reference_period
    integral_pump = point.integral_pump / point.reference_period
    c1, c2, cb = point.c1, point.c2, point.buffer_capacitance
    system = np.array([
        [0.0, 0.0, 0.0, integral_pump / c1],
        [0.0, -g / c2, g / c2, proportional / c2],
        [point.gm / cb, g / cb, -(g + point.gm) / cb, -(proportional + integral_pump) / cb],
        [0.0, -point.kv * point.reference_period / point.ratio, 0.0, 0.0],
    ])
    values, vectors = np.linalg.eig(system)
    start = np.linalg.solve(vectors, np.array([0.0, 0.0, 0.0, step], dtype=complex))
    times = np.asarray(times, dtype=float)
    modes = np.exp(np.outer(times, values)) * start
    return (modes @ vectors.T)[:, 3].real
