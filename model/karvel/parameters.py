import copy
import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

BANDS = 16
TRIMS = 8
PUMP_CODES = 32
MODULATION_CODES = 256

PUMP_TABLES = (
    "proportional_acquire_up", "proportional_acquire_down",
    "proportional_track_up", "proportional_track_down",
    "integral_acquire_up", "integral_acquire_down",
    "integral_fire_up", "integral_fire_down",
    "proportional_forced_up", "proportional_forced_down",
)

# Charge of one PFD comparison into the pump's node, by pump and mode; the integral pump's tracking table
# is taken in a fired cycle
CHARGE_TABLES = ("proportional_acquire", "integral_acquire", "proportional_track", "integral_fire")


def layout(value, depth):
    """JSON with one line for each list of numbers."""
    if isinstance(value, dict):
        pad = " " * (depth + 1)
        items = [f"{pad}{json.dumps(key)}: {layout(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and value and all(isinstance(item, list) for item in value):
        pad = " " * (depth + 1)
        return "[\n" + ",\n".join(pad + layout(item, depth + 1) for item in value) + "\n" + " " * depth + "]"
    return json.dumps(value)


OPTIONAL = ("leakage_hot", "runs", "charge", "ring_lock")


class ParameterError(ValueError):
    """A parameter file or value that the model cannot use."""


@dataclass
class Parameters:
    """Block figures of the analog core at one corner, in SI units.

    Tables over a voltage give their own grid; the model holds the end values outside it,
    except the ring, which it extends along its end slopes."""

    source: str
    corner: str
    vdd: float
    temperature: float

    # filter
    c1: float
    c2: float
    r1_acquire: float
    r1_track: float
    buffer_capacitance: float                 # at the buffer's output, R1's foot and every pump's dump
    buffer: dict                              # voltage, offset, gm
    preset_voltage: float
    preset_time_constant: float               # of C1 through the preset switch
    preset_control_ratio: float               # conductance to control against that to C1

    # oscillator
    ring: dict                                # control, frequency[band][control] at trim_reference, trim[band][trim]

    # pumps
    pumps: dict                               # voltage, codes, one table[code][voltage] for each of PUMP_TABLES
    modulation: dict                          # codes, up[chop][code], down[chop][code] at vdd/2; voltage, scale
    modulation_hold_time: float               # of the DAC's copy of C1 while the DAC runs
    calibration: dict                         # voltage, up, down

    # phase detector and divider
    pfd_reset: float
    divider_delay: float                      # counted oscillator edge to feedback edge
    divider_release_offset: int               # extra oscillator edges before the first feedback edge
    count_gate_delay: float                   # reference edge to the prescaler gate's change

    # bias
    bias_ready_delay: float
    bias_settle_delay: float

    # DC balance of C1
    pump_charge: float                        # per reference cycle while the PFD runs
    modulation_charge: float                  # per reference cycle while the modulation pump runs
    leakage: dict                             # voltage, current into C1
    leakage_hot: dict = field(default=None)   # the same at 125 C

    # transient figures
    charge: dict = field(default=None)        # codes, voltage, phase, table[code][voltage][phase] for CHARGE_TABLES
    ring_lock: dict = field(default=None)     # band, trim, control, frequency run at one band and trim, or a
                                              # list of such curves

    runs: list = field(default_factory=list)  # the runs the figures come from

    # FILE

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a parameter object")
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, where="parameters"):
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ParameterError(f"{where}: unknown keys {sorted(unknown)}")
        missing = [item.name for item in fields(cls)
                   if item.name not in data and item.name not in OPTIONAL]
        if missing:
            raise ParameterError(f"{where}: missing keys {missing}")
        parameters = cls(**copy.deepcopy(data))
        parameters.check(where)
        return parameters

    def to_dict(self):
        return {item.name: copy.deepcopy(getattr(self, item.name)) for item in fields(self)}

    def save(self, path):
        self.check(str(path))
        data = self.to_dict()
        # the source goes on the first line, where a reader looks for a generated file's generator
        lines = [f" {json.dumps(key)}: {layout(value, 1)}" for key, value in data.items()]
        Path(path).write_text("{" + ",\n".join(lines)[1:] + "\n}\n")

    def hot(self):
        """A copy whose leakage into C1 is the one at 125 C, for long standby runs."""
        if self.leakage_hot is None:
            raise ParameterError(f"{self.corner}: no leakage at 125 C")
        other = copy.deepcopy(self)
        other.leakage = copy.deepcopy(self.leakage_hot)
        return other

    # CHECKS

    def ring_lock_curves(self):
        """ring_lock as a list of curves: none, the one curve, or the list it holds."""
        if self.ring_lock is None:
            return []
        return self.ring_lock if isinstance(self.ring_lock, list) else [self.ring_lock]

    def check(self, where="parameters"):
        def fail(message):
            raise ParameterError(f"{where}: {message}")

        def positive(name):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                fail(f"{name} must be a positive number, not {value!r}")

        def finite(name, value):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                fail(f"{name} must be a number, not {value!r}")

        def grid(name, values, least=2):
            if not isinstance(values, list) or len(values) < least:
                fail(f"{name} must be a list of at least {least} values")
            for value in values:
                finite(name, value)
            if any(b <= a for a, b in zip(values, values[1:])):
                fail(f"{name} must rise")

        def row(name, values, length):
            if not isinstance(values, list) or len(values) != length:
                fail(f"{name} must hold {length} values")
            for value in values:
                finite(name, value)

        def table(name, keys):
            value = getattr(self, name)
            if not isinstance(value, dict):
                fail(f"{name} must be an object")
            for key in keys:
                if key not in value:
                    fail(f"{name} has no {key}")
            return value

        if not isinstance(self.source, str) or not self.source:
            fail("source must name where the figures come from")
        if not isinstance(self.corner, str) or not self.corner:
            fail("corner must be named")
        for name in ("vdd", "c1", "c2", "r1_acquire", "r1_track", "buffer_capacitance",
                     "preset_time_constant", "pfd_reset", "bias_settle_delay", "modulation_hold_time"):
            positive(name)
        if not isinstance(self.preset_control_ratio, (int, float)) or not self.preset_control_ratio >= 0:
            fail(f"preset_control_ratio must be zero or more, not {self.preset_control_ratio!r}")
        for name in ("temperature", "preset_voltage", "divider_delay", "count_gate_delay",
                     "bias_ready_delay", "pump_charge", "modulation_charge"):
            finite(name, getattr(self, name))
        if not isinstance(self.divider_release_offset, int):
            fail("divider_release_offset must be a whole number of edges")

        buffer = table("buffer", ("voltage", "offset", "gm"))
        grid("buffer.voltage", buffer["voltage"], 1)
        row("buffer.offset", buffer["offset"], len(buffer["voltage"]))
        row("buffer.gm", buffer["gm"], len(buffer["voltage"]))
        if min(buffer["gm"]) <= 0:
            fail("buffer.gm must be positive")

        ring = table("ring", ("control", "frequency", "trim", "trim_reference"))
        grid("ring.control", ring["control"])
        if not isinstance(ring["frequency"], list) or len(ring["frequency"]) != BANDS:
            fail(f"ring.frequency must hold {BANDS} bands")
        for band, values in enumerate(ring["frequency"]):
            row(f"ring.frequency[{band}]", values, len(ring["control"]))
            if min(values) <= 0:
                fail(f"ring.frequency[{band}] must be positive")
        if not isinstance(ring["trim"], list) or len(ring["trim"]) != BANDS:
            fail(f"ring.trim must hold {BANDS} bands")
        for band, values in enumerate(ring["trim"]):
            row(f"ring.trim[{band}]", values, TRIMS)
            if min(values) <= 0:
                fail(f"ring.trim[{band}] must be positive")
        if ring["trim_reference"] not in range(TRIMS):
            fail("ring.trim_reference must be a trim code")

        pumps = table("pumps", ("voltage", "codes") + PUMP_TABLES)
        grid("pumps.voltage", pumps["voltage"], 1)
        grid("pumps.codes", pumps["codes"], 2)
        if pumps["codes"][0] < 0 or pumps["codes"][-1] > PUMP_CODES - 1:
            fail("pumps.codes must lie in 0 to 31")
        for name in PUMP_TABLES:
            values = pumps[name]
            if not isinstance(values, list) or len(values) != len(pumps["codes"]):
                fail(f"pumps.{name} must hold a row for each code")
            for code, values_at_code in zip(pumps["codes"], values):
                row(f"pumps.{name}[{code}]", values_at_code, len(pumps["voltage"]))
                if min(values_at_code) < 0:
                    fail(f"pumps.{name} holds magnitudes, never negative")

        modulation = table("modulation", ("codes", "up", "down", "voltage", "scale"))
        grid("modulation.codes", modulation["codes"], 2)
        if modulation["codes"][0] < 0 or modulation["codes"][-1] > MODULATION_CODES - 1:
            fail("modulation.codes must lie in 0 to 255")
        for key in ("up", "down"):
            if not isinstance(modulation[key], list) or len(modulation[key]) != 2:
                fail(f"modulation.{key} must hold both chop states")
            for chop, values in enumerate(modulation[key]):
                row(f"modulation.{key}[{chop}]", values, len(modulation["codes"]))
        grid("modulation.voltage", modulation["voltage"], 1)
        row("modulation.scale", modulation["scale"], len(modulation["voltage"]))
        if min(modulation["scale"]) <= 0:
            fail("modulation.scale must be positive")

        calibration = table("calibration", ("voltage", "up", "down"))
        grid("calibration.voltage", calibration["voltage"], 1)
        row("calibration.up", calibration["up"], len(calibration["voltage"]))
        row("calibration.down", calibration["down"], len(calibration["voltage"]))

        for name in ("leakage", "leakage_hot"):
            value = getattr(self, name)
            if value is None and name == "leakage_hot":
                continue
            value = table(name, ("voltage", "current"))
            grid(f"{name}.voltage", value["voltage"], 1)
            row(f"{name}.current", value["current"], len(value["voltage"]))

        if self.charge is not None:
            charge = table("charge", ("codes", "voltage", "phase") + CHARGE_TABLES)
            grid("charge.codes", charge["codes"], 1)
            if charge["codes"][0] < 1 or charge["codes"][-1] > PUMP_CODES - 1:
                fail("charge.codes must lie in 1 to 31")
            grid("charge.voltage", charge["voltage"], 1)
            grid("charge.phase", charge["phase"], 3)
            if 0.0 not in charge["phase"]:
                fail("charge.phase must hold zero")
            for name in CHARGE_TABLES:
                values = charge[name]
                if not isinstance(values, list) or len(values) != len(charge["codes"]):
                    fail(f"charge.{name} must hold a table for each code")
                for code, at_code in zip(charge["codes"], values):
                    if not isinstance(at_code, list) or len(at_code) != len(charge["voltage"]):
                        fail(f"charge.{name}[{code}] must hold a row for each voltage")
                    for row_values in at_code:
                        row(f"charge.{name}[{code}]", row_values, len(charge["phase"]))
                    for row_values in at_code:
                        if not row_values[-1] > row_values[0]:
                            fail(f"charge.{name}[{code}] must rise from the earliest feedback to the latest")

        if self.ring_lock is not None:
            curves = self.ring_lock_curves()
            if not curves:
                fail("ring_lock must hold at least one curve")
            seen = set()
            for lock in curves:
                if not isinstance(lock, dict) or any(key not in lock for key in ("band", "trim", "control", "frequency")):
                    fail("each curve of ring_lock must be an object with band, trim, control and frequency")
                if lock["band"] not in range(BANDS) or lock["trim"] not in range(TRIMS):
                    fail("ring_lock must name a band and a trim")
                if (lock["band"], lock["trim"]) in seen:
                    fail("ring_lock names a band and trim twice")
                seen.add((lock["band"], lock["trim"]))
                grid("ring_lock.control", lock["control"], 2)
                row("ring_lock.frequency", lock["frequency"], len(lock["control"]))
                if min(lock["frequency"]) <= 0:
                    fail("ring_lock.frequency must be positive")

        if not isinstance(self.runs, list) or not all(isinstance(run, str) for run in self.runs):
            fail("runs must be a list of run descriptions")
