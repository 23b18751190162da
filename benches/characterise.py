#!/usr/bin/env python3
import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from karvel.edges import MeasurementError, crossings  # noqa: E402
from karvel.fitting import divider_timing, frequency_in_window, preset_fit, pulse_widths, settling_time  # noqa: E402
from karvel.analysis import SMALL_SIGNAL  # noqa: E402
from karvel.core import Core  # noqa: E402
from karvel.parameters import BANDS, CHARGE_TABLES, TRIMS, Parameters  # noqa: E402
from slots import slot  # noqa: E402

PUMP_CODES = [1, 8, 15, 16, 24, 31]
MODULATION_CODES = [1, 16, 64, 128, 192, 255]
TRIM_REFERENCE = 4
TRIM_BANDS = [0, 8, 15]
BIAS_OUTPUTS = ["bias_proportional", "bias_integral", "bias_modulation", "bias_buffer", "bias_oscillator"]
CONSUMER = "sky130_fd_pr__pfet_01v8 W=2 L=1"   # a block's bias diode, for outputs with no block on them
STEP = 25e-12                                   # 50 steps a cycle at 800 MHz
EDGE = 100e-12
SETTLE = 3e-9                                   # ring start-up from its held outputs
LOCAL_SPAN = 0.06                               # ring points either side of mid-control and of a lock point
USABLE_LOW = 0.5
REFERENCE_PERIOD = 20e-9
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)

# Ring at a lock point: the start-up drift is under 1e-4 of frequency by 15 ns
LOCK_RELEASE = 1e-9
LOCK_SETTLE = 20e-9
LOCK_DIVIDER_CYCLES = 2

# PFD and pumps together by transient
CHARGE_CODES = [4, 8, 16]
CHARGE_PHASES = [0.0, 20e-12, -20e-12, 50e-12, -50e-12, 200e-12, -200e-12, 500e-12, -500e-12, 1e-9, -1e-9]
CHARGE_FIRST = 3e-9                             # first reference edge; one cycle in phase comes first
CHARGE_PHASE_TOLERANCE = 3e-12
CHARGE_MODES = {"acquire": {"acquire": 1, "fire": 0, "tables": ("proportional_acquire", "integral_acquire"),
                            "options": "reltol=3e-4 trtol=1"},
                "track": {"acquire": 0, "fire": 1, "tables": ("proportional_track", "integral_fire"),
                          "options": "reltol=1e-4 trtol=1"}}
COUNT_GATE_DELAY = 0.5e-9                       # the logic bench sweeps it over one ring period

# Net charge into C1 per reference cycle: the bounds of project rows pump_charge_mismatch (integral pump
# under mismatch) and modulation_charge (over a triangle period). Their transients take longer than this
# whole characterisation, so the model takes the bounds, the worst case for the spread-on runs.
PUMP_CHARGE = 20e-18
MODULATION_CHARGE = 20e-18


class SimulationError(RuntimeError):
    """An ngspice run failed or printed no figure."""


class Corner:
    def __init__(self):
        try:
            env = os.environ
            self.name = env["SIGNOFF_CORNER"]
            self.process = env["SIGNOFF_PROCESS"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
        except KeyError as missing:
            sys.exit(f"characterise: {missing} is not set; run it as a signoff command bench")

    def voltages(self, count, margin):
        return [round(value, 4) for value in np.linspace(margin, self.vdd - margin, count)]


# NGSPICE

DECK_CPU = {}                                    # CPU seconds of each deck run, by name


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log, notes = path.with_suffix(".log"), path.with_suffix(".stderr")
    # stderr goes to a file of its own, since ngspice's notes would land in the middle of a printed figure
    with open(log, "w") as output, open(notes, "w") as errors, slot():
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
    DECK_CPU[name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"(?im)^\s*error", text + notes.read_text(errors="replace")):
        raise SimulationError(f"ngspice failed on {path}; see {log} and {notes.name}")
    # Where every stepping method fails, ngspice takes a transient's end as the operating point, and DC
    # figures read from it are wrong: leakage into C1 read microamperes at ff this way.
    if "transient op started" in (text + notes.read_text(errors="replace")).lower():
        raise SimulationError(f"{path}: an operating point fell back to a transient; see {notes.name}")
    return text


def figures(text, where):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{where}: {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{where}: {name} is {value}")
    return found


def take(found, name, where):
    if name not in found:
        raise SimulationError(f"{where}: no figure {name}")
    return found[name]


def head(corner, title, temp=None):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += ["", "vdd vdd 0 {vdd}"]
    return lines


def bias_block(used):
    lines = ["", "* BIAS, WITH A CONSUMER ON EVERY OUTPUT THAT FEEDS NO BLOCK HERE",
             "venable enable 0 {vdd}",
             "xbias vdd 0 enable ready " + " ".join(BIAS_OUTPUTS) + " bias",
             "cready ready 0 2f"]
    lines += [f"xload_{name} {name} {name} vdd vdd {CONSUMER}" for name in BIAS_OUTPUTS if name not in used]
    return lines


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def code_bits(source, variable, width):
    """Control-script lines that set the sources source0.. to the bits of the string variable."""
    lines = []
    for bit in range(width):
        lines.append(f"let value = (floor(${variable} / {2 ** bit}) % 2) * $high")
        lines.append("set level = \"$&value\"")
        lines.append(f"alter {source}{bit} dc = $level")
    return lines


# DC FIGURES: PUMPS, MODULATION DAC, CALIBRATION LEG, BUFFER

def echo_sweep(name, expression, count):
    """Control-script lines that print one figure for each point of the last DC sweep."""
    lines = [f"let values = {expression}"]
    lines.append("foreach index " + " ".join(str(index) for index in range(count)))
    lines += ["  let value = values[$index]", f"  echo \"{name}_v{{$index}} = $&value\"", "end"]
    return lines


def held_voltages(corner):
    return corner.voltages(5, 0.3)


def held_sweep(corner, voltages=None):
    voltages = voltages or held_voltages(corner)
    return f"dc vheld {voltages[0]} {voltages[-1] + 1e-6} {voltages[1] - voltages[0]:.6g}"


def scale_voltages(corner):
    """Held voltages of the modulation DAC's scale, with vdd/2 in the middle."""
    return corner.voltages(9, 0.3)


def dc_head(corner, title, bias_used, temp=None):
    """Each block alone with the bias block. The outputs and dumps sit on one held voltage, as the buffer holds
    every dump at C1; the held voltage is swept, so each point starts from the last."""
    lines = head(corner, title, temp)
    lines += [".option gmin=1e-15 reltol=1e-5 abstol=1e-15"]
    lines += bias_block({bias_used})
    lines += ["", f"vheld held 0 {round(corner.vdd / 2, 4)}", "vsense_out out held 0", "vsense_dump dump held 0"]
    return lines


PUMP_CASES = {
    "pump_proportional": [
        ({"acquire": 1, "up": 1}, "proportional_acquire_up", 1),
        ({"acquire": 1, "down": 1}, "proportional_acquire_down", -1),
        ({"up": 1}, "proportional_track_up", 1),
        ({"down": 1}, "proportional_track_down", -1),
        ({"force_up": 1}, "proportional_forced_up", 1),
        ({"force_down": 1}, "proportional_forced_down", -1),
    ],
    "pump_integral": [
        ({"acquire": 1, "up": 1}, "integral_acquire_up", 1),
        ({"acquire": 1, "down": 1}, "integral_acquire_down", -1),
        ({"fire": 1, "up": 1}, "integral_fire_up", 1),
        ({"fire": 1, "down": 1}, "integral_fire_down", -1),
    ],
}


def pump_deck(corner, cell):
    used = "bias_proportional" if cell == "pump_proportional" else "bias_integral"
    lines = dc_head(corner, f"Karvel model characterisation, {cell} currents over code, mode and held voltage", used)
    inputs = ["up", "up_b", "down", "down_b", "acquire"] + (["force_up", "force_down"] if cell == "pump_proportional" else ["fire"])
    lines += ["", "* CONTROLS"] + [f"v{name} {name} 0 {{vdd*{int(name.endswith('_b'))}}}" for name in inputs]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)]
    lines += [f"xpump vdd 0 {' '.join(inputs)} code0 code1 code2 code3 code4 {used} out dump {cell}"]

    control = [".control", "set noaskquit", "op", "let value = v(vdd)", "set high = \"$&value\"",
               "foreach code " + " ".join(str(code) for code in PUMP_CODES)]
    control += ["  " + line for line in code_bits("vcode", "code", 5)]
    for levels, table, sign in PUMP_CASES[cell]:
        control.append(f"  * {table}")
        for name in inputs:
            if name.endswith("_b"):
                continue
            level = levels.get(name, 0)
            control.append(f"  alter v{name} dc = {'$high' if level else 0}")
            if name in ("up", "down"):
                control.append(f"  alter v{name}_b dc = {0 if level else '$high'}")
        control.append("  " + held_sweep(corner))
        control += ["  " + line for line in echo_sweep(f"{table}_c{{$code}}", f"{sign} * i(vsense_out)",
                                                        len(held_voltages(corner)))]
    control += ["end", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def modulation_deck(corner, temp=None):
    title = "Karvel model characterisation, modulation DAC and calibration leg" + (f" at {temp:g} C" if temp is not None else "")
    lines = dc_head(corner, title, "bias_modulation", temp)
    names = ["dac_enable", "raise", "chop", "calibrate_up", "calibrate_down"]
    lines += ["", "* CONTROLS"] + [f"v{name} {name} 0 0" for name in names]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(8)]
    lines += ["xpump vdd 0 " + " ".join(names) + " " + " ".join(f"code{bit}" for bit in range(8))
              + " bias_modulation out dump enable pump_modulation"]
    voltages = scale_voltages(corner)
    count = len(voltages)
    sweep = held_sweep(corner, voltages)

    control = [".control", "set noaskquit", "op", "let value = v(vdd)", "set high = \"$&value\"",
               "", "* DAC AT MID-SUPPLY, WHERE THE TRIANGLE RUNS ONCE THE LOCK POINT IS CENTRED, BOTH CHOP STATES",
               f"alter vheld dc = {round(corner.vdd / 2, 4)}", "alter vdac_enable dc = $high",
               "foreach code " + " ".join(str(code) for code in MODULATION_CODES)]
    control += ["  " + line for line in code_bits("vcode", "code", 8)]
    for chop in (0, 1):
        control.append(f"  alter vchop dc = {'$high' if chop else 0}")
        for direction, level, sign in (("up", "$high", 1), ("down", 0, -1)):
            control += [f"  alter vraise dc = {level}", "  op", f"  let value = {sign} * i(vsense_out)",
                        f"  echo \"modulation_{direction}_chop{chop}_c{{$code}} = $&value\""]
    control += ["end", "alter vchop dc = 0"]

    # The unit current follows the buffer's copy of C1, so code 128 is swept over it for every code's scale
    control += ["", "* DAC AT CODE 128 OVER C1"]
    control += [f"alter vcode{bit} dc = {'$high' if (128 >> bit) & 1 else 0}" for bit in range(8)]
    for direction, level, sign in (("up", "$high", 1), ("down", 0, -1)):
        control += [f"alter vraise dc = {level}", sweep]
        control += echo_sweep(f"modulation_scale_{direction}", f"{sign} * i(vsense_out)", count)
    control += ["alter vdac_enable dc = 0", "alter vraise dc = 0"]
    control += [f"alter vcode{bit} dc = 0" for bit in range(8)]
    control += ["", "* CALIBRATION LEG, AND EVERYTHING OFF", "alter vcalibrate_up dc = $high", sweep]
    control += echo_sweep("calibration_up", "i(vsense_out)", count)
    control += ["alter vcalibrate_up dc = 0", "alter vcalibrate_down dc = $high", sweep]
    control += echo_sweep("calibration_down", "-i(vsense_out)", count)
    control += ["alter vcalibrate_down dc = 0", sweep]
    control += echo_sweep("calibration_off", "i(vsense_out)", count)
    control += [".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


HOLD_STEP = 0.02          # the buffer's step while the DAC runs, V
HOLD_STOP = 6e-3


def hold_deck(corner):
    """The modulation pump's copy of C1, which follows the buffer slowly while the DAC runs: the buffer steps
    with the DAC on, and the copy's time constant is read at 63% of the step."""
    middle = round(corner.vdd / 2, 4)
    lines = head(corner, "Karvel model characterisation, the modulation pump's hold time")
    lines += [".option gmin=1e-15 reltol=1e-5 abstol=1e-15"]
    lines += bias_block({"bias_modulation"})
    lines += ["", "vdac_enable dac_enable 0 pwl(0 0 2u 0 2.1u {vdd})",
              f"vheld held 0 pwl(0 {middle} 10u {middle} 10.1u {middle + HOLD_STEP})",
              "vsense_out out held 0", "vsense_dump dump held 0",
              "xpump vdd 0 dac_enable 0 0 0 0 " + " ".join(["0"] * 8) + " bias_modulation out dump enable pump_modulation"]
    control = [".control", "set noaskquit", f"tran 1u {HOLD_STOP} 0 2u",
               "meas tran start find v(xpump.held) at=9u",
               f"let target = start + {0.632 * HOLD_STEP}",
               "meas tran reached when v(xpump.held)=target cross=1",
               "let value = reached - 10.1u",
               "echo \"modulation_hold_time = $&value\"", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def buffer_deck(corner):
    voltages = corner.voltages(9, 0.2)
    sweep = f"dc vin {voltages[0]} {voltages[-1] + 1e-6} {voltages[1] - voltages[0]:.6g}"
    lines = head(corner, "Karvel model characterisation, filter buffer offset and Gm over its input")
    lines += [".option gmin=1e-15 reltol=1e-5 abstol=1e-15"]
    lines += bias_block({"bias_buffer"})
    lines += ["", f"vin in 0 {round(corner.vdd / 2, 4)}", "iload out 0 0",
              "xbuffer vdd 0 in out bias_buffer enable filter_buffer"]
    control = [".control", "set noaskquit", "op", "alter iload dc = 0", sweep]
    control += echo_sweep("buffer_offset", "v(out) - v(in)", len(voltages))
    # Vectors die with their plot at the next sweep, so the sinking run is kept in string variables.
    control += ["alter iload dc = 10u", sweep, "let values = v(out)"]
    for index in range(len(voltages)):
        control += [f"let value = values[{index}]", f"set sink{index} = \"$&value\""]
    control += ["alter iload dc = -10u", sweep, "let values = v(out)"]
    for index in range(len(voltages)):
        control += [f"let value = 20e-6 / (values[{index}] - $sink{index})",
                    f"echo \"buffer_gm_v{index} = $&value\""]
    control += [".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


# FILTER, LEAKAGE INTO C1 AND PRESET

def preset_voltages(corner):
    return corner.voltages(9, 0.2)


def filter_deck(corner, temp=None):
    """Every block on C1 with both filter nodes held. The control node follows C1 through a behavioural source
    plus a step, so each quantity is a DC sweep that starts from the point before: every fresh operating
    point here needs about 6 s of gmin stepping."""
    middle = round(corner.vdd / 2, 4)
    title = "Karvel model characterisation, loop filter with every block on C1" + (f" at {temp} C" if temp else "")
    lines = head(corner, title, temp)
    lines += [".option gmin=1e-15 reltol=1e-5 abstol=1e-15"]
    lines += bias_block({"bias_proportional", "bias_integral", "bias_modulation", "bias_buffer"})
    code = bits("code", 15, 5)
    lines += ["", "* PUMPS IDLE IN TRACKING, PRESET AND CALIBRATION LEG OFF",
              "vlow low 0 0", "vhigh high 0 {vdd}", "vacquire acquire 0 0", "vpreset preset 0 0"]
    codes = " ".join("high" if code[f"code{bit}"] else "low" for bit in range(5))
    lines += ["xproportional vdd 0 low high low high acquire low low " + codes + " bias_proportional control buffer pump_proportional",
              "xintegral vdd 0 low high low high acquire low " + codes + " bias_integral integral buffer pump_integral",
              "xmodulation vdd 0 low low low low low " + " ".join(["low"] * 8) + " bias_modulation integral buffer enable pump_modulation",
              "xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer",
              "xfilter vdd 0 integral control buffer acquire preset loop_filter",
              "cw_buffer buffer 0 10f",
              "", "* HELD NODES",
              f"vintegral integral 0 dc {middle} ac 0", "vstep step 0 dc 0",
              "bfollow follow 0 v = v(integral) + v(step)", "vcontrol control follow dc 0 ac 0",
              "ibuffer 0 buffer dc 0 ac 0"]
    leakage = corner.voltages(10, 0.0)
    control = [".control", "set noaskquit", "op", "let value = v(vdd)", "set high = \"$&value\""]
    control += ["", "* LEAKAGE INTO C1 OVER VOLTAGE",
                f"dc vintegral {leakage[0]} {leakage[-1] + 1e-6} {leakage[1] - leakage[0]:.6g}"]
    control += echo_sweep("leakage", "i(vintegral)", len(leakage))
    if temp is None:
        control += ["", "* R1 IN BOTH MODES, FROM 50 MV EITHER WAY ACROSS IT", f"alter vintegral dc = {middle}"]
        for mode, level in (("acquire", "$high"), ("track", 0)):
            control += [f"alter vacquire dc = {level}", "dc vstep -0.05 0.050001 0.1",
                        "let across = v(control) - v(buffer)", "let through = i(vcontrol)",
                        "let value = (across[0] - across[1]) / (through[1] - through[0])",
                        f"echo \"r1_{mode} = $&value\""]
        held = preset_voltages(corner)
        control += ["", "* PRESET DIVIDER, FROM CURRENTS OVER THE HELD VOLTAGE, SINCE ITS SWITCHES ARE NOT LINEAR",
                    "alter vacquire dc = 0", "alter vpreset dc = $high",
                    f"dc vintegral {held[0]} {held[-1] + 1e-6} {held[1] - held[0]:.6g}"]
        control += echo_sweep("preset_integral", "i(vintegral)", len(held))
        control += echo_sweep("preset_control", "i(vcontrol)", len(held))
        control += ["alter vpreset dc = 0", f"alter vintegral dc = {middle}",
                    "", "* C1, C2 AND THE BUFFER OUTPUT'S CAPACITANCE FROM SMALL-SIGNAL ADMITTANCES",
                    "* The control node follows C1 here, and the buffer's output follows it too, so no",
                    "* signal current crosses R1.",
                    "alter @vintegral[acmag] = 1", "ac lin 1 1meg 1meg",
                    "let value = imag(-i(vintegral)) / (2 * pi * 1e6)", "echo \"c1 = $&value\"",
                    "alter @vintegral[acmag] = 0", "alter @vcontrol[acmag] = 1", "ac lin 1 1meg 1meg",
                    "let value = imag(-i(vcontrol)) / (2 * pi * 1e6)", "echo \"c2 = $&value\"",
                    "alter @vcontrol[acmag] = 0", "alter @ibuffer[acmag] = 1", "ac lin 1 100meg 100meg",
                    "let value = imag(1 / v(buffer)) / (2 * pi * 1e8)", "echo \"buffer_capacitance = $&value\""]
    control += [".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


# RING OVER BAND, TRIM AND CONTROL

def ring_controls(corner):
    middle = corner.vdd / 2
    return [round(value, 4) for value in (0.2, 0.5, middle - LOCAL_SPAN, middle, middle + LOCAL_SPAN,
                                           corner.vdd - 0.5, corner.vdd - 0.2)]


def loaded_controls(corner):
    """Controls of the usable range, run at every band."""
    return ring_controls(corner)[1:-1]


def ring_points(corner, bands, trims_at):
    """Every band over the usable range, and at the trim bands the outer points and every trim at mid-control."""
    points = [(band, TRIM_REFERENCE, control) for band in bands for control in loaded_controls(corner)]
    for band in trims_at:
        points += [(band, TRIM_REFERENCE, control) for control in ring_controls(corner)
                   if control not in loaded_controls(corner)]
        points += [(band, trim, round(corner.vdd / 2, 4)) for trim in range(TRIMS) if trim != TRIM_REFERENCE]
    return points


def window(band, control=None):
    """Three periods of the slowest that the band could run at any corner in the usable range, twice that
    below it, where band 0 runs under 200 MHz at ss."""
    periods = 6.0 if control is not None and control < USABLE_LOW else 3.0
    return periods / (260e6 * 2 ** (band / 15))


DIVIDER_INPUT = "divider_input.spice"


def divider_input(netlist):
    """The divider's input inverters and every device whose gate they drive, as subcircuit divider_input on
    vdd, vss, in_p and in_n. The ring sees the same gates on the same nets as in the whole divider, and the
    counter behind them, four fifths of a ring deck, is left out."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1].lower() == "divider":
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif key == ".ends" and ports is not None:
            break
        elif ports is not None:
            body.append(line)
    if ports is None or ports[:4] != ["vdd", "vss", "in_p", "in_n"]:
        raise SimulationError(f"{netlist}: no divider with ports beginning vdd vss in_p in_n")

    devices = {}
    for line in body:
        words = line.split()
        position = next((index for index, word in enumerate(words) if MOS.fullmatch(word)), None)
        if words[0].lower().startswith("x") and position == 5:
            devices[words[0].lower()] = [word.lower() for word in words[1:5]]
        elif words[0].lower().startswith("x") and position is not None:
            raise SimulationError(f"divider: {words[0]} has {position - 1} nodes, not four")
    inputs = {"in_p", "in_n"}
    for name, (drain, _, source, bulk) in devices.items():
        if inputs & {drain, source, bulk}:
            raise SimulationError(f"divider: {name} has a channel on the divider's input, which the input stages "
                                  "leave out")
    first = {name for name, nodes in devices.items() if nodes[1] in inputs}
    if not first:
        raise SimulationError("divider: no device has its gate on in_p or in_n")
    inner = {devices[name][0] for name in first}
    second = {name for name, nodes in devices.items() if nodes[1] in inner} - first
    kept = first | second
    driven = {"vdd", "vss"} | inputs | {devices[name][0] for name in kept}
    for name in kept:
        for node in devices[name][2:]:
            if node not in driven:
                raise SimulationError(f"divider input: {name} has its source or body on {node}, which the input "
                                      "stages do not drive")
    cut = [".subckt divider_input vdd vss in_p in_n"]
    for line in body:
        words = line.split()
        if words[0].lower() in kept:
            cut.append(line)
        elif words[0].lower().startswith("c") and all(word.lower() in driven for word in words[1:3]):
            cut.append(line)
    return "\n".join(cut + [".ends divider_input"])


def ring_deck(corner, name, points, loaded=True, temp=None):
    """One run a point, each from its own operating point, because a step in control leaves the ring
    about 0.3% off for more than 10 ns. The ring drives the divider's input stages and the gated clock
    buffer, as in the core; the argument loaded is kept for callers of the older interface."""
    where = f", {temp:g} C" if temp is not None else ""
    lines = head(corner, f"Karvel model characterisation, ring over band, trim and control ({name}{where})", temp)
    lines += bias_block({"bias_oscillator"})
    lines += [f".include {DIVIDER_INPUT}"]
    lines += ["", "* CONTROL, AND BAND AND TRIM BITS THROUGH 1 KOHM LOGIC DRIVERS",
              f"vcontrol control 0 {round(corner.vdd / 2, 4)}"]
    for prefix, width in (("band", 4), ("trim", 3)):
        for bit in range(width):
            lines += [f"v{prefix}{bit} {prefix}{bit}_drive 0 0", f"r{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k"]
    lines += ["", "* OSCILLATOR WITH ITS LOADS, THE OUTPUT CLOCK GATED AS BEFORE THE LOCK FLAG",
              "xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i",
              "xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring",
              "xclock vdd 0 out_p out_n 0 ck_out clock_buffer",
              "xdivider vdd 0 out_p out_n divider_input",
              "cw_out_p out_p 0 3f", "cw_out_n out_n 0 3f"]
    lines += ["", "* The held outputs break the ring's symmetry, so it starts at once.",
              f".ic v(out_p)=0 v(out_n)={corner.vdd}", ".options method=trap bypass=0 klu"]
    control = [".control", "set noaskquit", "save v(out_p)"]
    for index, (band, trim, level) in enumerate(points):
        control.append(f"* band {band}, trim {trim}, {level} V")
        control.append(f"alter vcontrol dc = {level}")
        for prefix, value, width in (("band", band, 4), ("trim", trim, 3)):
            control += [f"alter v{prefix}{bit} dc = {corner.vdd * ((value >> bit) & 1)}" for bit in range(width)]
        control += [f"tran {STEP:.3e} {SETTLE + window(band, level) + 0.2e-9:.4e} 0 {STEP:.3e}",
                    f"wrdata {name}_{index}.dat v(out_p)", "destroy all"]
    control += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def ring_frequencies(corner, name, points):
    result = {}
    for index, point in enumerate(points):
        data = np.loadtxt(corner.folder / f"{name}_{index}.dat")
        try:
            result[point] = frequency_in_window(data[:, 0], data[:, 1], corner.vdd / 2, SETTLE,
                                                SETTLE + window(point[0], point[2]))
        except MeasurementError as error:
            raise SimulationError(f"{name}: band {point[0]} trim {point[1]} at {point[2]} V: {error}") from None
    return result


def outer_points(corner, frequencies):
    """Points outside the usable range for the bands run only inside it, at the ratio to the nearest inside
    point that the trim bands show, interpolated over band."""
    inside = loaded_controls(corner)
    result = dict(frequencies)
    for control in ring_controls(corner):
        if control in inside:
            continue
        nearest = min(inside, key=lambda value: abs(value - control))
        ratios = [frequencies[(band, TRIM_REFERENCE, control)] / frequencies[(band, TRIM_REFERENCE, nearest)]
                  for band in TRIM_BANDS]
        for band in range(BANDS):
            if (band, TRIM_REFERENCE, control) not in result:
                ratio = float(np.interp(band, TRIM_BANDS, ratios))
                result[(band, TRIM_REFERENCE, control)] = ratio * frequencies[(band, TRIM_REFERENCE, nearest)]
    return result


# RING AT THE LOCK POINT

def lock_deck(corner, name, band, trim, ratio, controls, step):
    """The ring at one band and trim with every load it has in the core: the whole divider counting at the
    ratio, the gated clock buffer with the pad driver behind it, and the wire estimates of the core. The
    time step is the closed-loop runs' own, since trap's frequency error follows it."""
    period = 1.0 / (ratio / REFERENCE_PERIOD)
    # room for a ring 10% slower than the target
    stop = LOCK_SETTLE + (LOCK_DIVIDER_CYCLES * ratio + 1) * period * 1.1 + 1e-9
    lines = head(corner, f"Karvel model characterisation, ring at its lock point with the core's loads ({name})")
    lines += bias_block({"bias_oscillator"})
    lines += ["", "* CONTROL, CODES AND DIVIDER RESET FROM 1 KOHM LOGIC DRIVERS", f"vcontrol control 0 {controls[0]}"]
    for prefix, value, width in (("band", band, 4), ("trim", trim, 3), ("ratio", ratio, 5)):
        for bit in range(width):
            level = corner.vdd * ((value >> bit) & 1)
            lines += [f"v{prefix}{bit} {prefix}{bit}_drive 0 {level}", f"r{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k"]
    lines += [f"vreset reset_drive 0 pwl(0 {corner.vdd} {LOCK_RELEASE:.4e} {corner.vdd} {LOCK_RELEASE + EDGE:.4e} 0)",
              "rreset reset_drive divider_reset 1k", "vcount count_drive 0 0", "rcount count_drive count_enable 1k",
              "", "* OSCILLATOR, DIVIDER AND GATED OUTPUT CLOCK AS IN THE CORE",
              "xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i",
              "xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring",
              "xdivider vdd 0 out_p out_n ratio0 ratio1 ratio2 ratio3 ratio4 divider_reset feedback count_enable "
              "count0 count1 count2 count3 count4 count5 divider",
              "xclock vdd 0 out_p out_n 0 ck_out clock_buffer",
              "xpad_n pad_out ck_out 0 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4",
              "xpad_p pad_out ck_out vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8",
              "cpad pad_out 0 20f",
              "cw_feedback feedback 0 5f", "cw_out_p out_p 0 3f", "cw_out_n out_n 0 3f",
              "", f".ic v(out_p)=0 v(out_n)={corner.vdd}", ".options method=trap bypass=0 klu"]
    control = [".control", "set noaskquit", "save v(out_p)"]
    for index, level in enumerate(controls):
        control += [f"alter vcontrol dc = {level:.5f}", f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                    f"wrdata {name}_{index}.dat v(out_p)", "destroy all"]
    control += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def lock_frequencies(corner, name, controls, ratio):
    """Mean frequency over whole divider cycles once the ring has settled, so the divider's load, which
    changes within its cycle, is averaged."""
    result = []
    for index, control in enumerate(controls):
        data = np.loadtxt(corner.folder / f"{name}_{index}.dat")
        rises = crossings(data[:, 0], data[:, 1], corner.vdd / 2)
        rises = rises[rises > LOCK_SETTLE]
        periods = LOCK_DIVIDER_CYCLES * ratio
        if rises.size < periods + 1:
            raise SimulationError(f"{name}: {rises.size} ring edges after {LOCK_SETTLE * 1e9:g} ns at {control:.4f} V, "
                                  f"fewer than {periods + 1}")
        result.append(periods / (rises[periods] - rises[0]))
    return result


# PFD AND PUMPS BY TRANSIENT

def charge_voltages(corner):
    return corner.voltages(3, 0.5)


def charge_edges():
    """Reference rising edges and the phase errors that the feedback should meet them with, one cycle in
    phase ahead of the table."""
    phases = [0.0] + CHARGE_PHASES
    references = [CHARGE_FIRST + index * REFERENCE_PERIOD for index in range(len(phases))]
    return references, phases


def pulse_source(edges, vdd, inverted=False):
    """A 50% clock whose rising edges cross mid-swing at the given times, as a PWL source."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for edge in edges:
        points += [(edge - EDGE / 2, low), (edge + EDGE / 2, high),
                   (edge + REFERENCE_PERIOD / 2 - EDGE / 2, high), (edge + REFERENCE_PERIOD / 2 + EDGE / 2, low)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def clock_inputs(corner, references, feedbacks):
    """The reference through 50 ohm, as in the loop, and the feedback from an inverter like the divider's
    output stage, into the PFD with the core's wire estimates."""
    return ["* REFERENCE AND FEEDBACK WITH REAL EDGES",
            f"vreference reference_source 0 {pulse_source(references, corner.vdd)}",
            "rreference reference_source ref 50",
            f"vfeedback feedback_source 0 {pulse_source(feedbacks, corner.vdd, inverted=True)}",
            "rfeedback feedback_source feedback_b 1k",
            "xfeedback_p feedback feedback_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15",
            "xfeedback_n feedback feedback_b 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15",
            "cw_feedback feedback 0 7f",
            "vpfd_enable pfd_enable_source 0 {vdd}", "rpfd_enable pfd_enable_source pfd_enable 1k",
            "xpfd vdd 0 ref feedback pfd_enable up up_b down down_b pfd",
            "cw_up up 0 4f", "cw_up_b up_b 0 4f", "cw_down down 0 4f", "cw_down_b down_b 0 4f"]


def feedback_delay(corner):
    """Delay from the feedback source's mid-swing to the PFD pin's, less the reference's, from a short run.
    The charge decks move their feedback edges by it, so their phase errors at the PFD's pins land on the
    table's grid. Their own pin crossings are measured again."""
    name = "feedback_delay"
    edges = [CHARGE_FIRST, CHARGE_FIRST + REFERENCE_PERIOD]
    lines = head(corner, "Karvel model characterisation, delay of the feedback driver into the PFD")
    lines += clock_inputs(corner, edges, edges)
    lines += [".options method=trap bypass=0 klu", ".control", "save v(ref) v(feedback)",
              f"tran 10p {edges[-1] + 5e-9:.4e} 0 10p", f"wrdata {name}.dat v(ref) v(feedback)", ".endc", ".end", ""]
    ngspice(corner.folder, name, "\n".join(lines))
    data = np.loadtxt(corner.folder / f"{name}.dat", ndmin=2)
    reference = crossings(data[:, 0], data[:, 1], corner.vdd / 2)
    feedback = crossings(data[:, 2], data[:, 3], corner.vdd / 2)
    if reference.size != 2 or feedback.size != 2:
        raise SimulationError(f"{name}: {reference.size} reference and {feedback.size} feedback edges, not 2 and 2")
    return float(feedback[-1] - reference[-1])


def charge_name(mode, index):
    return f"charge_{mode}_v{index}"


def charge_deck(corner, name, mode, voltage, delay, codes=CHARGE_CODES):
    """The PFD driving both pumps as in the core. Both pump outputs and the dump node are held at the
    voltage, and the charge of each comparison is read from the held sources."""
    settings = CHARGE_MODES[mode]
    references, phases = charge_edges()
    feedbacks = [edge + phase - delay for edge, phase in zip(references, phases)]
    stop = references[-1] + REFERENCE_PERIOD - 3e-9
    lines = head(corner, f"Karvel model characterisation, PFD and pumps by transient ({mode}, {voltage} V)")
    lines += bias_block({"bias_proportional", "bias_integral"})
    lines += [""] + clock_inputs(corner, references, feedbacks)
    lines += ["", "* PUMPS", f"vacquire acquire 0 {corner.vdd * settings['acquire']}",
              f"vfire fire 0 {corner.vdd * settings['fire']}"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)]
    lines += ["xproportional vdd 0 up up_b down down_b acquire 0 0 code0 code1 code2 code3 code4 bias_proportional "
              "control dump pump_proportional",
              "xintegral vdd 0 up up_b down down_b acquire fire code0 code1 code2 code3 code4 bias_integral "
              "integral dump pump_integral",
              "", "* HELD NODES", f"vcontrol control 0 {voltage}", f"vintegral integral 0 {voltage}", f"vdump dump 0 {voltage}",
              "", "* A tight time-step tolerance (trtol 1) keeps each charge within a few aC. The default left",
              "* errors of 10% in the slope at +-20 ps.",
              f".options method=trap bypass=0 klu {settings['options']}"]
    vectors = "i(vcontrol) i(vintegral) v(ref) v(feedback) v(up) v(down)"
    control = [".control", "set noaskquit", f"save {vectors}"]
    for code in codes:
        control += [f"* code {code}"] + [f"alter vcode{bit} dc = {corner.vdd * ((code >> bit) & 1)}" for bit in range(5)]
        control += [f"tran 10p {stop:.5e} 0 200p", f"wrdata {name}_c{code}.dat {vectors}", "destroy all"]
    control += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def charge_figures(corner, name, codes=CHARGE_CODES):
    """Charge into each held node over each comparison, positive into the node, at the phase errors of
    CHARGE_PHASES as the PFD's pins see them: {code: (proportional, integral)}. Also the in-phase up and
    down pulse widths at each code."""
    references, phases = charge_edges()
    result, widths = {}, {}
    for code in codes:
        path = corner.folder / f"{name}_c{code}.dat"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise SimulationError(f"{name}: {error}") from None
        if data.shape[1] != 12 or data.shape[0] < 100:
            raise SimulationError(f"{path}: {data.shape} is not a transient of six vectors")
        keep = np.append(np.diff(data[:, 0]) > 0, True)
        time = data[keep, 0]
        level = corner.vdd / 2
        try:
            reference = crossings(time, data[keep, 5], level)
            feedback = crossings(time, data[keep, 7], level)
            actual = []
            for edge in references[1:]:
                nearest = feedback[np.argmin(np.abs(feedback - edge))]
                pin = reference[np.argmin(np.abs(reference - edge))]
                actual.append(nearest - pin)
            up = pulse_widths(time, data[keep, 9], level, references[1:2], 2e-9)
            down = pulse_widths(time, data[keep, 11], level, references[1:2], 2e-9)
        except MeasurementError as error:
            raise SimulationError(f"{name}: {error}") from None
        actual = np.array(actual)
        if np.max(np.abs(actual - phases[1:])) > CHARGE_PHASE_TOLERANCE:
            raise SimulationError(f"{path}: the phase errors at the PFD's pins are up to "
                                  f"{np.max(np.abs(actual - phases[1:])) * 1e12:.1f} ps off the table's")
        order = np.argsort(actual)
        charges = []
        for column in (1, 3):
            values = []
            for edge in references[1:]:
                inside = (time >= edge - 3e-9) & (time <= edge + REFERENCE_PERIOD - 3e-9)
                if np.count_nonzero(inside) < 10:
                    raise SimulationError(f"{path}: too few points around the edge at {edge * 1e9:.1f} ns")
                values.append(float(np.trapezoid(data[keep, column][inside], time[inside])))
            # onto the table's phases, from the few tenths of a picosecond that the pins differ by
            values = np.array(values)
            charges.append([float(np.interp(phase, actual[order], values[order])) for phase in CHARGE_PHASES])
        result[code] = tuple(charges)
        widths[code] = (float(up[0]), float(down[0]))
    return result, widths


def charge_tables(corner, found):
    """The four charge tables over code, held voltage and phase error, phases in rising order."""
    order = np.argsort(CHARGE_PHASES)
    voltages = charge_voltages(corner)
    tables = {"codes": list(CHARGE_CODES), "voltage": voltages, "phase": [CHARGE_PHASES[index] for index in order]}
    for mode, settings in CHARGE_MODES.items():
        for pump, table in enumerate(settings["tables"]):
            tables[table] = [[[found[charge_name(mode, index)][0][code][pump][position] for position in order]
                              for index in range(len(voltages))] for code in CHARGE_CODES]
    return tables


def pfd_reset(found):
    """The time both pumps run together in phase, the PFD's reset pulse, at mid-control in acquisition."""
    widths = found[charge_name("acquire", 1)][1]
    pulses = [width for code in CHARGE_CODES for width in widths[code]]
    return float(np.mean(pulses))


# DIVIDER AND BIAS TRANSIENTS

DIVIDER_FREQUENCY = 800e6
DIVIDER_RELEASE = 10e-9


def divider_deck(corner):
    period = 1 / DIVIDER_FREQUENCY
    release = DIVIDER_RELEASE + 0.4 * period
    ratio = bits("ratio", 16, 5)
    lines = head(corner, "Karvel model characterisation, divider delays")
    lines += ["", f"* RING-LIKE CLOCK AT {DIVIDER_FREQUENCY / 1e6:.0f} MHZ THROUGH 500 OHM, RESET FROM A 1 KOHM DRIVER",
              f"vp sp 0 pulse(0 {corner.vdd} 0 {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
              f"vn sn 0 pulse({corner.vdd} 0 0 {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.4e} {period:.4e})",
              "rp sp in_p 500", "rn sn in_n 500", "cp in_p 0 3f", "cn in_n 0 3f",
              f"vreset rs 0 pwl(0 {corner.vdd} {release:.4e} {corner.vdd} {release + EDGE:.4e} 0)",
              "rreset rs reset 1k",
              "xdivider vdd 0 in_p in_n " + " ".join("vdd" if ratio[f"ratio{bit}"] else "0" for bit in range(5))
              + " reset feedback 0 count0 count1 count2 count3 count4 count5 divider",
              "cw_feedback feedback 0 5f",
              "", f".ic v(in_p)=0 v(in_n)={corner.vdd}", ".options method=trap klu",
              f".tran 20p {DIVIDER_RELEASE + 34 * period:.4e} 0 20p", ".save v(in_p) v(reset) v(feedback)",
              ".control", "run", "wrdata divider.dat v(in_p) v(reset) v(feedback)", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_figures(corner):
    data = np.loadtxt(corner.folder / "divider.dat")
    level = corner.vdd / 2
    # wrdata gives every vector its own time column
    inputs = crossings(data[:, 0], data[:, 1], level)
    release = crossings(data[:, 2], data[:, 3], level, rising=False)
    feedback = crossings(data[:, 4], data[:, 5], level)
    feedback = feedback[feedback > DIVIDER_RELEASE]
    if release.size != 1 or feedback.size != 2:
        raise SimulationError(f"divider: {release.size} releases and {feedback.size} feedback edges, not 1 and 2")
    return divider_timing(inputs, release[0], feedback, 16, 1 / DIVIDER_FREQUENCY)


BIAS_ENABLE = 20e-9


def bias_deck(corner):
    lines = head(corner, "Karvel model characterisation, bias start-up")
    lines += ["", f"venable_source enable_drive 0 pwl(0 0 {BIAS_ENABLE:.4e} 0 {BIAS_ENABLE + EDGE:.4e} {corner.vdd})",
              "renable enable_drive enable 1k",
              "xbias vdd 0 enable ready " + " ".join(BIAS_OUTPUTS) + " bias", "cready ready 0 2f"]
    for name in BIAS_OUTPUTS:
        lines += [f"xload_{name} load_{name} load_{name} vdd vdd {CONSUMER}", f"vsense_{name} load_{name} {name} 0"]
    vectors = "v(enable) v(ready) " + " ".join(f"i(vsense_{name})" for name in BIAS_OUTPUTS)
    lines += [".options method=trap klu", ".tran 0.2n 600n 0 0.2n", f".save {vectors}", ".control", "run",
              f"wrdata bias.dat {vectors}",
              "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_figures(corner):
    """Enable to ready, and enable until every output stays within 10% of its final current."""
    data = np.loadtxt(corner.folder / "bias.dat")
    level = corner.vdd / 2
    enabled = crossings(data[:, 0], data[:, 1], level)
    ready = crossings(data[:, 2], data[:, 3], level)
    if enabled.size != 1 or ready.size != 1:
        raise SimulationError("bias: enable or ready does not rise once")
    settled = max(settling_time(data[:, 4 + 2 * index], data[:, 5 + 2 * index], enabled[0], 500e-9)
                  for index in range(len(BIAS_OUTPUTS)))
    return ready[0] - enabled[0], settled


# PARAMETERS

RING_DECKS = 4
WORKERS = 4


def corner_jobs(corner):
    """Every deck of the corner's characterisation, longest first, and the ring points of each ring deck."""
    points = sorted(ring_points(corner, range(BANDS), TRIM_BANDS), key=lambda point: -window(point[0], point[2]))
    rings = {f"ring_{index}": points[index::RING_DECKS] for index in range(RING_DECKS)}
    delay = feedback_delay(corner)
    jobs = {}
    for mode in ("track", "acquire"):
        for index, voltage in enumerate(charge_voltages(corner)):
            jobs[charge_name(mode, index)] = charge_deck(corner, charge_name(mode, index), mode, voltage, delay)
    jobs |= {name: ring_deck(corner, name, ring) for name, ring in rings.items()}
    jobs |= {"filter": filter_deck(corner), "modulation": modulation_deck(corner), "divider": divider_deck(corner),
             "filter_hot": filter_deck(corner, 125), "pump_integral": pump_deck(corner, "pump_integral"),
             "pump_proportional": pump_deck(corner, "pump_proportional"), "buffer": buffer_deck(corner),
             "modulation_hold": hold_deck(corner),
             "bias": bias_deck(corner)}
    return jobs, rings


def run_jobs(corner, jobs, workers=WORKERS):
    """Runs the decks four at a time, in the order given, and returns each one's output. The ring decks'
    divider input stages are written from the netlist first."""
    (corner.folder / DIVIDER_INPUT).write_text(divider_input(corner.netlist) + "\n")
    outputs = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    futures = {pool.submit(ngspice, corner.folder, name, deck): name for name, deck in jobs.items()}
    try:
        for future in concurrent.futures.as_completed(futures):
            outputs[futures[future]] = future.result()
    finally:
        # a failed deck stops the ones not yet started
        pool.shutdown(cancel_futures=True)
    return outputs


def parse(corner, outputs, rings):
    """Figures of the corner's decks, the ring table and the charge of each comparison."""
    found = {name: figures(text, name) for name, text in outputs.items() if not name.startswith("charge_")}
    measured = {}
    for name, points in rings.items():
        measured |= ring_frequencies(corner, name, points)
    frequencies = outer_points(corner, measured)
    for mode in CHARGE_MODES:
        for index in range(len(charge_voltages(corner))):
            name = charge_name(mode, index)
            found[name] = charge_figures(corner, name)
    found["ring"] = {"points_run": len(measured)}
    # every ring deck carries the divider's input stages, so no scaling is left
    found["ring_factor"] = np.ones((len(TRIM_BANDS), len(loaded_controls(corner))))
    return found, frequencies


def run_decks(corner):
    jobs, rings = corner_jobs(corner)
    return parse(corner, run_jobs(corner, jobs), rings)


# TEMPERATURE ENDS

def temperature_tag(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"{temp:g}"


def temperature_jobs(corner, temp):
    """The free-running ring at every band over the usable control range, and the modulation pump, at
    another temperature with the corner's process and supply."""
    tag = temperature_tag(temp)
    controls = loaded_controls(corner)
    halves = {f"ring_low_{tag}": range(0, BANDS // 2), f"ring_high_{tag}": range(BANDS // 2, BANDS)}
    rings = {name: [(band, TRIM_REFERENCE, control) for band in bands for control in controls]
             for name, bands in halves.items()}
    jobs = {name: ring_deck(corner, name, points, temp=temp) for name, points in rings.items()}
    jobs[f"modulation_{tag}"] = modulation_deck(corner, temp)
    return jobs, rings


def at_temperature(corner, parameters, outputs, rings, factor, temp):
    """A copy of the corner's Parameters with the ring, the modulation DAC and the calibration leg at
    another temperature. The factor scales the ring over the trim bands and evenly spaced controls of the
    usable range (ones where the decks carry the divider's load themselves). The trim steps are the
    corner's, and the ring's points outside the usable control range keep the corner's ratio to its
    nearest point inside. At 125 C the hot leakage stands in for the corner's."""
    tag = temperature_tag(temp)
    free = {}
    for name, points in rings.items():
        free |= ring_frequencies(corner, name, points)
    controls = loaded_controls(corner)
    factor = np.asarray(factor, dtype=float)
    spaced = np.linspace(controls[0], controls[-1], factor.shape[1])

    def scale(band, control):
        along = [float(np.interp(control, spaced, row)) for row in factor]
        return float(np.interp(band, TRIM_BANDS, along))

    everywhere = ring_controls(corner)
    table = parameters.ring["frequency"]
    frequency = []
    for band in range(BANDS):
        inside = {control: free[(band, TRIM_REFERENCE, control)] * scale(band, control) for control in controls}
        row = []
        for index, control in enumerate(everywhere):
            if control in inside:
                row.append(inside[control])
            else:
                nearest = min(controls, key=lambda value: abs(value - control))
                row.append(table[band][index] * inside[nearest] / table[band][everywhere.index(nearest)])
        frequency.append(row)
    name = f"modulation_{tag}"
    modulation, calibration = modulation_tables(corner, figures(outputs[name], name), name)
    other = Parameters.from_dict(parameters.to_dict())
    other.temperature = float(temp)
    other.ring = dict(parameters.ring, frequency=frequency)
    other.modulation = modulation
    other.calibration = calibration
    if temp >= 125 and parameters.leakage_hot is not None:
        other.leakage = parameters.leakage_hot
    other.source = (f"Generated by benches/characterise.py from ngspice runs of the block schematics at corner "
                    f"{corner.name} ({corner.process}, {corner.vdd} V) with the ring, modulation DAC and calibration "
                    f"leg at {temp:g} C; do not edit.")
    other.runs = parameters.runs + [f"ring over the usable control range and modulation decks at {temp:g} C "
                                    f"({', '.join(sorted(rings))}, {name}); the ring's outer points, trim steps and "
                                    f"divider load and every other figure at {corner.temp:g} C"]
    other.check(f"parameters at {temp:g} C")
    return other


def modulation_tables(corner, mod, where="modulation"):
    voltages = scale_voltages(corner)
    count = len(voltages)
    modulation = {"codes": MODULATION_CODES,
                  "up": [[take(mod, f"modulation_up_chop{chop}_c{code}", where)
                          for code in MODULATION_CODES] for chop in (0, 1)],
                  "down": [[take(mod, f"modulation_down_chop{chop}_c{code}", where)
                            for code in MODULATION_CODES] for chop in (0, 1)]}
    middle = count // 2
    swept = [take(mod, f"modulation_scale_up_v{index}", where) + take(mod, f"modulation_scale_down_v{index}", where)
             for index in range(count)]
    if min(swept) <= 0:
        raise SimulationError(f"{where}: the DAC at code 128 does not run both ways over C1")
    modulation["voltage"] = voltages
    modulation["scale"] = [value / swept[middle] for value in swept]
    calibration = {"voltage": list(voltages),
                   "up": [take(mod, f"calibration_up_v{index}", where) for index in range(count)],
                   "down": [take(mod, f"calibration_down_v{index}", where) for index in range(count)]}
    return modulation, calibration


def ring_tables(corner, frequencies):
    controls = ring_controls(corner)
    frequency = [[frequencies[(band, TRIM_REFERENCE, control)] for control in controls] for band in range(BANDS)]
    middle = round(corner.vdd / 2, 4)
    measured = {band: [frequencies[(band, trim, middle)] / frequencies[(band, TRIM_REFERENCE, middle)]
                       for trim in range(TRIMS)] for band in TRIM_BANDS}
    trim = [[float(np.interp(band, TRIM_BANDS, [measured[known][code] for known in TRIM_BANDS])) for code in range(TRIMS)]
            for band in range(BANDS)]
    return {"control": controls, "frequency": frequency, "trim": trim, "trim_reference": TRIM_REFERENCE}


def build(corner, found, frequencies):
    filt, hot = found["filter"], found["filter_hot"]
    voltages = held_voltages(corner)
    count = len(voltages)

    pumps = {"voltage": voltages, "codes": PUMP_CODES}
    for cell, cases in PUMP_CASES.items():
        for _, table, _ in cases:
            pumps[table] = [[take(found[cell], f"{table}_c{code}_v{index}", cell) for index in range(count)]
                            for code in PUMP_CODES]
            if min(min(row) for row in pumps[table]) < 0:
                raise SimulationError(f"{cell}: {table} runs the wrong way")

    modulation, calibration = modulation_tables(corner, found["modulation"])
    buffer_voltages = corner.voltages(9, 0.2)
    buffer = {"voltage": buffer_voltages,
              "offset": [take(found["buffer"], f"buffer_offset_v{index}", "buffer") for index in range(len(buffer_voltages))],
              "gm": [take(found["buffer"], f"buffer_gm_v{index}", "buffer") for index in range(len(buffer_voltages))]}

    leakage_voltages = corner.voltages(10, 0.0)
    leakage = {"voltage": leakage_voltages,
               "current": [take(filt, f"leakage_v{index}", "filter") for index in range(len(leakage_voltages))]}
    leakage_hot = {"voltage": leakage_voltages,
                   "current": [take(hot, f"leakage_v{index}", "filter_hot") for index in range(len(leakage_voltages))]}

    held = preset_voltages(corner)
    integral = [take(filt, f"preset_integral_v{index}", "filter") for index in range(len(held))]
    control = [take(filt, f"preset_control_v{index}", "filter") for index in range(len(held))]
    try:
        preset_voltage, conductance, control_ratio = preset_fit(held, integral, control)
    except MeasurementError as error:
        raise SimulationError(f"filter: preset: {error}") from None
    buffer_capacitance = take(filt, "buffer_capacitance", "filter")
    if buffer_capacitance <= 0:
        raise SimulationError("filter: the buffer's output does not look capacitive at 100 MHz")
    c1 = take(filt, "c1", "filter")

    ready, settle = bias_figures(corner)
    extra, delay = divider_figures(corner)

    return Parameters(
        source=(f"Generated by benches/characterise.py from ngspice runs of the block schematics at corner "
                f"{corner.name} ({corner.process}, {corner.vdd} V, {corner.temp:g} C); do not edit."),
        corner=corner.name, vdd=corner.vdd, temperature=corner.temp,
        c1=c1, c2=take(filt, "c2", "filter"),
        r1_acquire=take(filt, "r1_acquire", "filter"), r1_track=take(filt, "r1_track", "filter"),
        buffer_capacitance=buffer_capacitance,
        buffer=buffer, preset_voltage=preset_voltage, preset_time_constant=c1 / conductance,
        preset_control_ratio=control_ratio,
        ring=ring_tables(corner, frequencies),
        pumps=pumps, modulation=modulation, calibration=calibration,
        modulation_hold_time=take(found["modulation_hold"], "modulation_hold_time", "modulation_hold"),
        pfd_reset=pfd_reset(found), charge=charge_tables(corner, found),
        divider_delay=delay, divider_release_offset=extra, count_gate_delay=COUNT_GATE_DELAY,
        bias_ready_delay=ready, bias_settle_delay=settle,
        pump_charge=PUMP_CHARGE, modulation_charge=MODULATION_CHARGE,
        leakage=leakage, leakage_hot=leakage_hot,
        runs=[f"benches/characterise.py at corner {corner.name} in {folder_name(corner.folder)}",
              "pump_charge and modulation_charge are the 20 aC bounds of rows pump_charge_mismatch and "
              "modulation_charge, not simulated here",
              f"count_gate_delay is a fixed {COUNT_GATE_DELAY * 1e9:g} ns, which the logic bench sweeps",
              "the ring's points at 0.2 V and vdd - 0.2 V were run at bands " + ", ".join(map(str, TRIM_BANDS))
              + "; the other bands take their ratio to the nearest usable point, interpolated over band",
              "charge tables: the PFD and both pumps by transient at codes " + ", ".join(map(str, CHARGE_CODES))
              + ", the pumps' outputs and dump held"],
    )


def folder_name(folder):
    try:
        return str(folder.resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def characterise(corner):
    """Parameters at the corner, and a few figures of the ring decks for the report."""
    found, frequencies = run_decks(corner)
    return build(corner, found, frequencies), found["ring"]


# ONE CHARACTERISATION A CORNER
# The loop and model benches characterise the same corner from the same netlists. The first to ask runs
# the decks in its own folder, and the other waits on the lock and reads what it wrote. The key covers
# the corner, the header, the netlist and every source the decks and the parameters come from, so a
# fault's netlist or a changed source is characterised afresh.
SHARED = ROOT / "build" / "characterisation"


def inputs_key(corner):
    digest = hashlib.sha256()
    digest.update(f"{corner.name} {corner.process} {corner.vdd!r} {corner.temp!r}".encode())
    sources = [*sorted((ROOT / "benches").rglob("*.py")), *sorted((ROOT / "benches" / "behavioural").glob("*.spice")),
               *sorted((ROOT / "model" / "karvel").rglob("*.py")), *sorted((ROOT / "analog").glob("*.spice"))]
    # signoff's netlist names the bench in a comment line, which changes no simulation
    for path in (Path(corner.header), Path(corner.netlist)):
        digest.update("".join(line for line in path.read_text().splitlines(keepends=True)
                              if not line.startswith("*")).encode())
    for path in sources:
        digest.update(str(path.relative_to(ROOT)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def shared_characterise(corner):
    """characterise(corner) run once a corner for every bench; also the folder whose decks gave it, their CPU
    seconds, and whether they ran here."""
    key = inputs_key(corner)
    SHARED.mkdir(parents=True, exist_ok=True)
    record = SHARED / f"{key}.json"
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        here = not record.exists()
        if here:
            parameters, load = characterise(corner)
            parameters.save(SHARED / f"{key}_parameters.json")
            record.write_text(json.dumps({"folder": folder_name(corner.folder), "load": load,
                                          "deck_cpu": DECK_CPU}, indent=1))
        try:
            data = json.loads(record.read_text())
            parameters = Parameters.load(SHARED / f"{key}_parameters.json")
        except (OSError, ValueError) as problem:
            raise SimulationError(f"the shared characterisation {record} cannot be read: {problem}") from None
    (corner.folder / "characterisation.txt").write_text(
        f"characterisation {key}: decks run in {data['folder']}\n")
    return parameters, data["load"], data["folder"], data["deck_cpu"], here


def report(parameters, load, deck_cpu=None):
    p = parameters
    lines = {
        "c1_pf": p.c1 * 1e12, "c2_pf": p.c2 * 1e12,
        "r1_acquire_kohm": p.r1_acquire / 1e3, "r1_track_kohm": p.r1_track / 1e3,
        "buffer_capacitance_ff": p.buffer_capacitance * 1e15,
        "preset_time_constant_ns": p.preset_time_constant * 1e9,
        "pfd_reset_ps": p.pfd_reset * 1e12, "divider_delay_ps": p.divider_delay * 1e12,
        "divider_release_offset": p.divider_release_offset,
        "bias_ready_ns": p.bias_ready_delay * 1e9, "bias_settle_ns": p.bias_settle_delay * 1e9,
        "ring_fmin_mhz": min(row[0] for row in p.ring["frequency"]) / 1e6,
        "ring_fmax_mhz": max(row[-1] for row in p.ring["frequency"]) / 1e6,
        "leakage_max_na": max(abs(value) for value in p.leakage["current"]) * 1e9,
        "leakage_hot_max_na": max(abs(value) for value in p.leakage_hot["current"]) * 1e9,
    }
    lines |= {f"ring_{name}": value for name, value in load.items()}
    for group in ("ring", "charge", "filter", "modulation", "pump", "divider"):
        lines[f"cpu_{group}_s"] = sum(seconds for name, seconds in (deck_cpu or DECK_CPU).items()
                                      if name.startswith(group))
    core = Core(parameters)
    middle = round(parameters.vdd / 2, 4)
    for table in CHARGE_TABLES:
        for code in CHARGE_CODES:
            gain = core.charge_gain(table, code, middle, SMALL_SIGNAL)
            lines[f"{table}_c{code}_gain"] = gain / core.dc_gain(table, code, middle)
        lines[f"{table}_c{CHARGE_CODES[-1]}_zero_fc"] = core.charge(table, CHARGE_CODES[-1], middle, 0.0) * 1e15
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("model", help="characterise the blocks at the signoff corner and write parameters.json there")
    write = sub.add_parser("write", help="copy a characterised corner's parameters to a committed file")
    write.add_argument("run", type=Path, help="a parameters.json written by the model bench")
    write.add_argument("target", type=Path)
    arguments = parser.parse_args()

    if arguments.command == "write":
        parameters = Parameters.load(arguments.run)
        if not parameters.source.startswith("Generated by benches/characterise.py"):
            sys.exit(f"{arguments.run} was not written by benches/characterise.py")
        parameters.save(arguments.target)
        return

    corner = Corner()
    start = time.time()
    try:
        parameters, load = characterise(corner)
    except (SimulationError, MeasurementError, OSError, ValueError) as error:
        sys.exit(f"characterise: {error}")
    parameters.save(corner.folder / "parameters.json")
    report(parameters, load)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"characterisation_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"characterisation_wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
