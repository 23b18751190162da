import math
from dataclasses import dataclass, fields

import numpy as np

from . import engine
from .parameters import BANDS, CHARGE_TABLES, MODULATION_CODES, PUMP_CODES, PUMP_TABLES, TRIMS, Parameters

GRID_POINTS = 73

# DC currents of each charge table's pump, up and down
CHARGE_PUMPS = {"proportional_acquire": ("proportional_acquire_up", "proportional_acquire_down"),
                "integral_acquire": ("integral_acquire_up", "integral_acquire_down"),
                "proportional_track": ("proportional_track_up", "proportional_track_down"),
                "integral_fire": ("integral_fire_up", "integral_fire_down")}
LOCK_KEEP_OUT = 0.1         # table points this near a lock point give way to the lock points


@dataclass
class Pins:
    """The core's inputs for one or more reference periods. They change just after the rising edge, except
    fire and the four modulation pins, which change at the falling edge, and count_enable, which reaches the
    prescaler's gate count_gate_delay after the rising edge."""
    enable: bool = False
    preset: bool = False
    pfd_enable: bool = False
    acquire: bool = True
    fire: bool = False
    divider_reset: bool = False
    force_up: bool = False
    force_down: bool = False
    pump_code: int = 0
    band: int = 0
    trim: int = 0
    ratio: int = 16
    modulation_enable: bool = False
    modulation_raise: bool = False
    chop: bool = False
    calibrate_up: bool = False
    calibrate_down: bool = False
    modulation_code: int = 0
    count_enable: bool = False
    output_enable: bool = False


RANGES = {"pump_code": (0, PUMP_CODES - 1), "band": (0, BANDS - 1), "trim": (0, TRIMS - 1),
          "ratio": (8, 16), "modulation_code": (0, MODULATION_CODES - 1)}

# Pins fields in the engine's order
assert [item.name for item in fields(Pins)] == [
    "enable", "preset", "pfd_enable", "acquire", "fire", "divider_reset", "force_up", "force_down",
    "pump_code", "band", "trim", "ratio", "modulation_enable", "modulation_raise", "chop",
    "calibrate_up", "calibrate_down", "modulation_code", "count_enable", "output_enable"]


@dataclass
class Reading:
    ready: bool
    count: int
    time: float
    phase_error: float
    integral: float
    control: float
    frequency: float
    output_clock: bool
    cycles: float = math.nan    # oscillator cycles since power-on, for the spread measurements


@dataclass
class Trace:
    time: np.ndarray            # reference rising edges that end each period
    phase_error: np.ndarray     # last feedback edge of each period less its reference edge, nan if none
    integral: np.ndarray
    control: np.ndarray
    cycles: np.ndarray          # oscillator cycles since power-on


# TABLES

def pchip_slopes(x, y):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes
    for i in range(1, len(x) - 1):
        if delta[i - 1] * delta[i] > 0:
            w1 = 2 * h[i] + h[i - 1]
            w2 = h[i] + 2 * h[i - 1]
            slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    slopes[0] = end_slope(h[0], h[1], delta[0], delta[1])
    slopes[-1] = end_slope(h[-1], h[-2], delta[-1], delta[-2])
    return slopes


def end_slope(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    if np.sign(slope) != np.sign(d0):
        return 0.0
    if np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
        return 3 * d0
    return slope


def hermite(x, y, slopes, points):
    """Value and slope of the monotone cubic through (x, y), straight along the end slopes outside."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    points = np.asarray(points, float)
    value = np.empty_like(points)
    slope = np.empty_like(points)
    for j, point in enumerate(points):
        if point <= x[0]:
            value[j] = y[0] + slopes[0] * (point - x[0])
            slope[j] = slopes[0]
        elif point >= x[-1]:
            value[j] = y[-1] + slopes[-1] * (point - x[-1])
            slope[j] = slopes[-1]
        else:
            i = min(np.searchsorted(x, point) - 1, len(x) - 2)
            h = x[i + 1] - x[i]
            s = (point - x[i]) / h
            value[j] = ((2 * s**3 - 3 * s**2 + 1) * y[i] + (s**3 - 2 * s**2 + s) * h * slopes[i]
                        + (-2 * s**3 + 3 * s**2) * y[i + 1] + (s**3 - s**2) * h * slopes[i + 1])
            slope[j] = ((6 * s**2 - 6 * s) * y[i] / h + (3 * s**2 - 4 * s + 1) * slopes[i]
                        + (-6 * s**2 + 6 * s) * y[i + 1] / h + (3 * s**2 - 2 * s) * slopes[i + 1])
    return value, slope


def over_codes(codes, rows, count):
    """Rows measured at some codes, spread over every code: straight through code 0 at zero current
    when it was not measured, and along the last two codes above the top one."""
    codes = list(codes)
    rows = [np.asarray(row, float) for row in rows]
    if codes[0] != 0:
        codes = [0] + codes
        rows = [np.zeros_like(rows[0])] + rows
    codes = np.asarray(codes, float)
    rows = np.asarray(rows)
    result = np.empty((count, rows.shape[1]))
    for code in range(count):
        if code <= codes[-1]:
            for j in range(rows.shape[1]):
                result[code, j] = np.interp(code, codes, rows[:, j])
        else:
            slope = (rows[-1] - rows[-2]) / (codes[-1] - codes[-2])
            result[code] = rows[-1] + slope * (code - codes[-1])
    return result


def ring_lock_curves(p, grid):
    """The ring at each band and trim that ring_lock holds (one curve or a list): the points run there,
    and the table's points further out, on one monotone cubic."""
    ring = p.ring
    curves = []
    for lock in p.ring_lock_curves():
        band, trim = lock["band"], lock["trim"]
        scale = ring["trim"][band][trim] / ring["trim"][band][ring["trim_reference"]]
        low, high = lock["control"][0] - LOCK_KEEP_OUT, lock["control"][-1] + LOCK_KEEP_OUT
        knots = [(control, value * scale) for control, value in zip(ring["control"], ring["frequency"][band])
                 if not low < control < high]
        knots = sorted(knots + list(zip(lock["control"], lock["frequency"])))
        x = [knot[0] for knot in knots]
        y = [knot[1] for knot in knots]
        values, slopes = hermite(x, y, pchip_slopes(x, y), grid)
        curves.append((band, trim, values, slopes))
    return curves


def dc_charge(source, sink, reset, phase):
    """Charge of one comparison from the DC currents over the PFD's pulses, feedback late positive."""
    return source * (reset + max(phase, 0.0)) - sink * (reset + max(-phase, 0.0))


def excess_tables(p, grid, pumps):
    """Charge of each comparison beyond what the DC currents give over the PFD's pulses, over code, grid
    voltage and phase. The integral pump's fired table keeps only its change with phase, since its charge
    in phase is the pump_charge bound under mismatch."""
    if p.charge is None:
        return np.array([-1e-9, 1e-9]), np.zeros((len(CHARGE_TABLES), PUMP_CODES, GRID_POINTS, 2))
    charge = p.charge
    phases = np.asarray(charge["phase"], float)
    result = np.zeros((len(CHARGE_TABLES), PUMP_CODES, GRID_POINTS, phases.size))
    for index, name in enumerate(CHARGE_TABLES):
        measured = np.asarray(charge[name], float)
        up, down = (pumps[PUMP_TABLES.index(table)] for table in CHARGE_PUMPS[name])
        for column, phase in enumerate(phases):
            rows = [np.interp(grid, charge["voltage"], measured[code, :, column])
                    for code in range(len(charge["codes"]))]
            total = over_codes(charge["codes"], rows, PUMP_CODES)
            pulses = up * (p.pfd_reset + max(phase, 0.0)) - down * (p.pfd_reset + max(-phase, 0.0))
            result[index, :, :, column] = total - pulses
        if name == "integral_fire":
            zero = int(np.argmin(np.abs(phases)))
            result[index] -= result[index, :, :, zero:zero + 1]
    return phases, result


# CORE

class Core:
    """The analog core, one reference period at a time, driven pin by pin."""

    def __init__(self, parameters, reference_period=20e-9):
        if not isinstance(parameters, Parameters):
            raise TypeError("Core needs a Parameters")
        parameters.check()
        self.parameters = parameters
        self._period = float(reference_period)
        self._shift = 0.0
        self.time = 0.0
        self._build(parameters)

        self.state = np.zeros(engine.STATES)
        self.state[engine.X_RESET_LEFT] = engine.NEVER
        self.state[engine.X_FEEDBACK_LEFT] = engine.NEVER
        self.state[engine.X_BIAS_TIME] = engine.NEVER
        for index in (engine.X_AGE, engine.X_TAIL_P, engine.X_TAIL_I):
            self.state[index] = engine.NEVER
        self.state[engine.X_DIVIDER_ON] = 1.0
        self.state[engine.X_TARGET] = Pins().ratio + parameters.divider_release_offset
        self.active = self._pin_array(Pins())
        self._empty = np.zeros((0, 4))

    def _build(self, p):
        grid = np.linspace(0.0, p.vdd, GRID_POINTS)
        scalars = np.zeros(engine.SCALARS)
        scalars[engine.S_C1] = p.c1
        scalars[engine.S_C2] = p.c2
        scalars[engine.S_R1_ACQUIRE] = p.r1_acquire
        scalars[engine.S_R1_TRACK] = p.r1_track
        scalars[engine.S_CB] = p.buffer_capacitance
        scalars[engine.S_PRESET_VOLTAGE] = p.preset_voltage
        scalars[engine.S_PRESET_G1] = p.c1 / p.preset_time_constant
        scalars[engine.S_PRESET_GC] = p.preset_control_ratio * p.c1 / p.preset_time_constant
        scalars[engine.S_PFD_RESET] = p.pfd_reset
        scalars[engine.S_DIVIDER_DELAY] = p.divider_delay
        scalars[engine.S_RELEASE_OFFSET] = p.divider_release_offset
        scalars[engine.S_GATE_DELAY] = p.count_gate_delay
        scalars[engine.S_READY_DELAY] = p.bias_ready_delay
        scalars[engine.S_SETTLE_DELAY] = p.bias_settle_delay
        scalars[engine.S_PUMP_CHARGE] = p.pump_charge
        scalars[engine.S_MODULATION_CHARGE] = p.modulation_charge
        scalars[engine.S_GRID_START] = grid[0]
        scalars[engine.S_GRID_STEP] = grid[1] - grid[0]
        scalars[engine.S_VDD] = p.vdd
        scalars[engine.S_HOLD_TIME] = p.modulation_hold_time
        self.scalars = scalars

        voltage = np.zeros((engine.VOLTAGE_TABLES, GRID_POINTS))
        voltage[engine.V_OFFSET] = np.interp(grid, p.buffer["voltage"], p.buffer["offset"])
        voltage[engine.V_GM] = np.interp(grid, p.buffer["voltage"], p.buffer["gm"])
        voltage[engine.V_LEAKAGE] = np.interp(grid, p.leakage["voltage"], p.leakage["current"])
        voltage[engine.V_CAL_UP] = np.interp(grid, p.calibration["voltage"], p.calibration["up"])
        voltage[engine.V_CAL_DOWN] = np.interp(grid, p.calibration["voltage"], p.calibration["down"])
        voltage[engine.V_MOD_SCALE] = np.interp(grid, p.modulation["voltage"], p.modulation["scale"])
        self.voltage_tables = voltage

        pumps = np.zeros((len(PUMP_TABLES), PUMP_CODES, GRID_POINTS))
        for index, name in enumerate(PUMP_TABLES):
            rows = [np.interp(grid, p.pumps["voltage"], row) for row in p.pumps[name]]
            pumps[index] = np.maximum(over_codes(p.pumps["codes"], rows, PUMP_CODES), 0.0)
        self.pump_tables = pumps

        modulation = np.zeros((2, 2, MODULATION_CODES))
        for chop in range(2):
            for direction, key in enumerate(("up", "down")):
                rows = [[value] for value in p.modulation[key][chop]]
                modulation[chop, direction] = np.maximum(
                    over_codes(p.modulation["codes"], rows, MODULATION_CODES)[:, 0], 0.0)
        self.modulation_table = modulation

        ring = p.ring
        values = np.zeros((BANDS, TRIMS, GRID_POINTS))
        slopes = np.zeros((BANDS, TRIMS, GRID_POINTS))
        for band in range(BANDS):
            knots = pchip_slopes(ring["control"], ring["frequency"][band])
            base, base_slope = hermite(ring["control"], ring["frequency"][band], knots, grid)
            reference = ring["trim"][band][ring["trim_reference"]]
            for trim in range(TRIMS):
                scale = ring["trim"][band][trim] / reference
                values[band, trim] = base * scale
                slopes[band, trim] = base_slope * scale
        for band, trim, curve, curve_slopes in ring_lock_curves(p, grid):
            values[band, trim] = curve
            slopes[band, trim] = curve_slopes
        self.ring_values = values
        self.ring_slopes = slopes

        self.charge_phases, self.excess = excess_tables(p, grid, pumps)

    # REFERENCE

    @property
    def reference_period(self):
        return self._period

    @reference_period.setter
    def reference_period(self, seconds):
        seconds = float(seconds)
        if not seconds > self.parameters.count_gate_delay or not math.isfinite(seconds):
            raise ValueError(f"reference period {seconds} s is not usable")
        self._period = seconds

    def shift_reference(self, seconds):
        """Delay the reference's next rising edge and every later one (advance them when negative)."""
        seconds = float(seconds)
        if not math.isfinite(seconds):
            raise ValueError("the reference shift must be a number")
        self._shift += seconds
        if self._period + self._shift <= self.parameters.count_gate_delay:
            raise ValueError("the reference cannot move back past its last edge")

    # STATE

    def set_state(self, integral=None, control=None, buffer=None):
        """Set C1, the control node and the buffer's output; the buffer's output follows the control
        node unless given, so no current flows in R1."""
        if integral is not None:
            self.state[engine.X_V1] = float(integral)
            self.state[engine.X_HELD] = float(integral)
        if control is not None:
            self.state[engine.X_VC] = float(control)
            self.state[engine.X_VB] = float(control)
        if buffer is not None:
            self.state[engine.X_VB] = float(buffer)

    def _pin_array(self, pins):
        values = []
        for item in fields(Pins):
            value = getattr(pins, item.name)
            if item.name in RANGES:
                low, high = RANGES[item.name]
                if isinstance(value, bool) or int(value) != value or not low <= value <= high:
                    raise ValueError(f"pin {item.name} = {value!r} lies outside {low} to {high}")
            values.append(int(value))
        return np.array(values, dtype=np.int64)

    # STEPPING

    def step(self, pins, cycles=1):
        """Advance whole reference periods with the pins held, and read the core at the last edge."""
        cycles = int(cycles)
        if cycles < 1:
            raise ValueError("step needs at least one reference period")
        array = self._pin_array(pins)
        state = self.state
        quiet = state[engine.X_FEEDBACK_LEFT] < 0 and state[engine.X_RESET_LEFT] < 0
        if not pins.enable and not self.active[engine.P_ENABLE] and quiet and cycles > 1:
            duration = cycles * self._period + self._shift
            self._shift = 0.0
            engine.idle(state, self.active, array, duration, self.scalars, self.voltage_tables,
                        self.pump_tables, self.modulation_table, self._period, self.excess, self.charge_phases)
            state[engine.X_FEEDBACK_SEEN] = 0.0
            self.time += duration
            return self.reading()
        self._periods(array, cycles, self._empty)
        return self.reading()

    def run(self, pins, cycles):
        """As step, keeping every period's phase error, C1, control and oscillator cycles."""
        cycles = int(cycles)
        if cycles < 1:
            raise ValueError("run needs at least one reference period")
        array = self._pin_array(pins)
        record = np.zeros((cycles, 4))
        times = self._periods(array, cycles, record)
        return Trace(times, record[:, 0].copy(), record[:, 1].copy(), record[:, 2].copy(), record[:, 3].copy())

    def _periods(self, array, cycles, record):
        first = self._period + self._shift
        self._shift = 0.0
        tables = (self.scalars, self.voltage_tables, self.pump_tables, self.modulation_table,
                  self.ring_values, self.ring_slopes, self.excess, self.charge_phases)
        if first != self._period:
            engine.run_periods(self.state, self.active, array, first, 1, *tables, record)
            if cycles > 1:
                engine.run_periods(self.state, self.active, array, self._period, cycles - 1, *tables, record[1:])
        else:
            engine.run_periods(self.state, self.active, array, self._period, cycles, *tables, record)
        times = self.time + first + np.arange(cycles) * self._period
        self.time = float(times[-1])
        return times

    # READING

    def running(self):
        return bool(self.active[engine.P_ENABLE]) and self.state[engine.X_BIAS_TIME] >= self.parameters.bias_settle_delay

    def frequency(self):
        if not self.running():
            return 0.0
        return self.oscillator(self.active[engine.P_BAND], self.active[engine.P_TRIM], self.state[engine.X_VC])

    def oscillator(self, band, trim, control):
        """The running ring's frequency at a band, trim and control voltage."""
        return float(engine.frequency(self.ring_values[band, trim], self.ring_slopes[band, trim],
                                      self.scalars, float(control)))

    def control_for(self, band, trim, frequency):
        """The control voltage at which the ring runs at the given frequency, within the supply."""
        low, high = 0.0, self.parameters.vdd
        if not self.oscillator(band, trim, low) <= frequency <= self.oscillator(band, trim, high):
            raise ValueError(f"band {band} trim {trim} does not reach {frequency / 1e6:.3f} MHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.oscillator(band, trim, middle) > frequency:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def charge(self, table, code, voltage, phase):
        """Charge of one comparison into the pump's node (C), feedback late positive: the DC currents over
        the PFD's pulses and the measured excess."""
        index = CHARGE_TABLES.index(table)
        up, down = (float(engine.linear(self.pump_tables[PUMP_TABLES.index(name), code], self.scalars, voltage))
                    for name in CHARGE_PUMPS[table])
        extra = engine.table_excess(self.excess[index, code], self.scalars, float(voltage), float(phase),
                                    self.charge_phases)
        return dc_charge(up, down, self.parameters.pfd_reset, phase) + float(extra)

    def charge_gain(self, table, code, voltage, span=20e-12):
        """Charge per unit phase error (A) across +-span about zero, the small-signal gain of PFD and pump."""
        return (self.charge(table, code, voltage, span) - self.charge(table, code, voltage, -span)) / (2 * span)

    def dc_gain(self, table, code, voltage):
        """Mean of the pump's DC up and down currents (A)."""
        return 0.5 * sum(float(engine.linear(self.pump_tables[PUMP_TABLES.index(name), code], self.scalars, voltage))
                         for name in CHARGE_PUMPS[table])

    def reading(self):
        state = self.state
        count = state[engine.X_PRESCALER]
        if self.active[engine.P_COUNT_ENABLE]:
            count += math.floor(state[engine.X_PHASE]) - math.floor(state[engine.X_GATE_PHASE])
        ready = bool(self.active[engine.P_ENABLE]) and state[engine.X_BIAS_TIME] >= self.parameters.bias_ready_delay
        error = float(state[engine.X_LAST_ERROR]) if state[engine.X_FEEDBACK_SEEN] else math.nan
        return Reading(ready=bool(ready), count=int(count) % 64, time=self.time, phase_error=error,
                       integral=float(state[engine.X_V1]), control=float(state[engine.X_VC]),
                       frequency=self.frequency(), output_clock=bool(self.active[engine.P_OUTPUT_ENABLE]) and self.running(),
                       cycles=float(state[engine.X_CYCLES] + state[engine.X_PHASE]))
