#!/usr/bin/env python3
import argparse
import concurrent.futures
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
from karvel.parameters import BANDS, TRIMS, Parameters  # noqa: E402

PUMP_CODES = [1, 8, 15, 16, 24, 31]
MODULATION_CODES = [1, 16, 64, 128, 192, 255]
TRIM_REFERENCE = 4
TRIM_BANDS = [0, 8, 15]
BIAS_OUTPUTS = ["bias_proportional", "bias_integral", "bias_modulation", "bias_buffer", "bias_oscillator"]
CONSUMER = "sky130_fd_pr__pfet_01v8 W=2 L=1"   # a block's bias diode, for outputs with no block on them
STEP = 25e-12                                   # 50 steps a cycle at 800 MHz
EDGE = 100e-12
SETTLE = 3e-9                                   # ring start-up from its held outputs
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

def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise SimulationError(f"ngspice failed on {path}; see {path.with_suffix('.log')}")
    return done.stdout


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


def held_sweep(corner):
    voltages = held_voltages(corner)
    return f"dc vheld {voltages[0]} {voltages[-1] + 1e-6} {voltages[1] - voltages[0]:.6g}"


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
              + " bias_modulation out dump pump_modulation"]
    count = len(held_voltages(corner))
    sweep = held_sweep(corner)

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
    control += ["end", "alter vdac_enable dc = 0", "alter vchop dc = 0", "alter vraise dc = 0"]
    control += [f"alter vcode{bit} dc = 0" for bit in range(8)]
    control += ["", "* CALIBRATION LEG, AND EVERYTHING OFF", "alter vcalibrate_up dc = $high", sweep]
    control += echo_sweep("calibration_up", "i(vsense_out)", count)
    control += ["alter vcalibrate_up dc = 0", "alter vcalibrate_down dc = $high", sweep]
    control += echo_sweep("calibration_down", "-i(vsense_out)", count)
    control += ["alter vcalibrate_down dc = 0", sweep]
    control += echo_sweep("calibration_off", "i(vsense_out)", count)
    control += [".endc", ".end", ""]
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
              "xmodulation vdd 0 low low low low low " + " ".join(["low"] * 8) + " bias_modulation integral buffer pump_modulation",
              "xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer",
              "xfilter vdd 0 integral control buffer acquire preset loop_filter",
              "cw_buffer buffer 0 10f",
              "", "* HELD NODES",
              f"vintegral integral 0 dc {middle} ac 0", f"vcontrol control 0 dc {middle} ac 0",
              "ibuffer 0 buffer dc 0 ac 0"]
    control = [".control", "set noaskquit", "op", "let value = v(vdd)", "set high = \"$&value\""]
    control += ["", "* LEAKAGE INTO C1 OVER VOLTAGE", "set index = 0",
                "foreach held " + " ".join(str(value) for value in corner.voltages(10, 0.0)),
                "  alter vintegral dc = $held", "  alter vcontrol dc = $held", "  op",
                "  let value = i(vintegral)", "  echo \"leakage_v{$index} = $&value\"",
                "  let value = $index + 1", "  set index = \"$&value\"", "end"]
    if temp is None:
        control += ["", "* R1 IN BOTH MODES, FROM 50 MV EITHER WAY ACROSS IT",
                    f"alter vintegral dc = {middle}"]
        for mode, level in (("acquire", "$high"), ("track", 0)):
            control += [f"alter vacquire dc = {level}",
                        f"alter vcontrol dc = {middle + 0.05}", "op",
                        "let value = v(control) - v(buffer)", "set across = \"$&value\"",
                        "let value = i(vcontrol)", "set through = \"$&value\"",
                        f"alter vcontrol dc = {middle - 0.05}", "op",
                        "let value = (v(control) - v(buffer) - $across) / ($through - i(vcontrol))",
                        f"echo \"r1_{mode} = $&value\""]
        control += ["", "* PRESET DIVIDER, FROM CURRENTS OVER THE HELD VOLTAGE, SINCE ITS SWITCHES ARE NOT LINEAR",
                    "alter vacquire dc = 0", "alter vpreset dc = $high"]
        for index, held in enumerate(preset_voltages(corner)):
            control += [f"alter vintegral dc = {held}", f"alter vcontrol dc = {held}", "op",
                        "let value = i(vintegral)", f"echo \"preset_integral_{index} = $&value\"",
                        "let value = i(vcontrol)", f"echo \"preset_control_{index} = $&value\""]
        control += ["alter vpreset dc = 0", f"alter vintegral dc = {middle}", f"alter vcontrol dc = {middle}",
                    "", "* C1, C2 AND THE BUFFER OUTPUT'S CAPACITANCE FROM SMALL-SIGNAL ADMITTANCES",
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
    return [round(value, 4) for value in (0.2, 0.5, middle, corner.vdd - 0.5, corner.vdd - 0.2)]


def loaded_controls(corner):
    return ring_controls(corner)[1:-1]


def ring_points(corner, bands, trims_at):
    points = [(band, TRIM_REFERENCE, control) for band in bands for control in ring_controls(corner)]
    for band in trims_at:
        points += [(band, trim, round(corner.vdd / 2, 4)) for trim in range(TRIMS) if trim != TRIM_REFERENCE]
    return points


def window(band):
    # four periods of the slowest that the band could run at any corner
    return 4.0 / (260e6 * 2 ** (band / 15))


def ring_deck(corner, name, points, loaded, temp=None):
    """One run a point, each from its own operating point, because a step in control leaves the ring
    about 0.3% off for more than 10 ns. The divider costs five times the rest of the deck, so only the
    loaded deck carries it; the others see its input through a wire only, and are scaled to the loaded
    figures afterwards."""
    where = f", {temp:g} C" if temp is not None else ""
    lines = head(corner, f"Karvel model characterisation, ring over band, trim and control ({name}{where})", temp)
    lines += bias_block({"bias_oscillator"})
    lines += ["", "* CONTROL, AND BAND AND TRIM BITS THROUGH 1 KOHM LOGIC DRIVERS",
              f"vcontrol control 0 {round(corner.vdd / 2, 4)}"]
    for prefix, width in (("band", 4), ("trim", 3)):
        for bit in range(width):
            lines += [f"v{prefix}{bit} {prefix}{bit}_drive 0 0", f"r{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k"]
    ratio = bits("ratio", 16, 5)
    lines += ["", "* OSCILLATOR WITH ITS LOADS, THE OUTPUT CLOCK GATED AS BEFORE THE LOCK FLAG",
              "xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i",
              "xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring",
              "xclock vdd 0 out_p out_n 0 ck_out clock_buffer",
              "cw_out_p out_p 0 3f", "cw_out_n out_n 0 3f"]
    if loaded:
        lines += ["xdivider vdd 0 out_p out_n " + " ".join("vdd" if ratio[f"ratio{bit}"] else "0" for bit in range(5))
                  + " 0 feedback 0 count0 count1 count2 count3 count4 count5 divider", "cw_feedback feedback 0 5f"]
    lines += ["", "* The held outputs break the ring's symmetry, so it starts at once.",
              f".ic v(out_p)=0 v(out_n)={corner.vdd}", ".options method=trap bypass=0 klu"]
    control = [".control", "set noaskquit"]
    for index, (band, trim, level) in enumerate(points):
        control.append(f"* band {band}, trim {trim}, {level} V")
        control.append(f"alter vcontrol dc = {level}")
        for prefix, value, width in (("band", band, 4), ("trim", trim, 3)):
            control += [f"alter v{prefix}{bit} dc = {corner.vdd * ((value >> bit) & 1)}" for bit in range(width)]
        control += [f"tran {STEP:.3e} {SETTLE + window(band) + 0.2e-9:.4e} 0 {STEP:.3e}",
                    f"wrdata {name}_{index}.dat v(out_p)", "destroy all"]
    control += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def ring_frequencies(corner, name, points):
    result = {}
    for index, point in enumerate(points):
        data = np.loadtxt(corner.folder / f"{name}_{index}.dat")
        try:
            result[point] = frequency_in_window(data[:, 0], data[:, 1], corner.vdd / 2, SETTLE, SETTLE + window(point[0]))
        except MeasurementError as error:
            raise SimulationError(f"{name}: band {point[0]} trim {point[1]} at {point[2]} V: {error}") from None
    return result


def ring_table(corner, free, loaded):
    """Free-running figures scaled by the divider's load, which is interpolated over band and control."""
    controls = loaded_controls(corner)
    factor = np.array([[loaded[(band, TRIM_REFERENCE, control)] / free[(band, TRIM_REFERENCE, control)]
                        for control in controls] for band in TRIM_BANDS])

    def scale(band, control):
        along = [float(np.interp(control, controls, row)) for row in factor]
        return float(np.interp(band, TRIM_BANDS, along))

    return {point: value * scale(point[0], point[2]) for point, value in free.items()}, factor


# PFD, DIVIDER AND BIAS TRANSIENTS

PFD_EDGES = (2e-9, 22e-9, 42e-9)            # reference rising edges
PFD_LATE = 1e-9                               # the feedback at the last one


def pfd_deck(corner):
    middle = round(corner.vdd / 2, 4)
    vdd = corner.vdd
    feedback = ["0 0"]
    for index, edge in enumerate(PFD_EDGES):
        rise = edge + (PFD_LATE if index == len(PFD_EDGES) - 1 else 0.0)
        feedback += [f"{rise:.4e} 0", f"{rise + EDGE:.4e} {vdd}", f"{rise + 10e-9:.4e} {vdd}", f"{rise + 10e-9 + EDGE:.4e} 0"]
    lines = head(corner, "Karvel model characterisation, PFD pulses into the pumps' switches")
    lines += bias_block({"bias_proportional", "bias_integral"})
    lines += ["", "* REFERENCE AND FEEDBACK IN PHASE, THEN FEEDBACK 1 NS LATE, FROM 1 KOHM DRIVERS",
              f"vref ref_source 0 pulse(0 {vdd} {PFD_EDGES[0]:.4e} {EDGE:.3e} {EDGE:.3e} 9.9n 20n)",
              "rref ref_source ref 1k",
              "vfb fb_source 0 pwl(" + " ".join(feedback) + ")", "rfb fb_source feedback 1k",
              "xpfd vdd 0 ref feedback enable up up_b down down_b pfd",
              "cw_up up 0 4f", "cw_up_b up_b 0 4f", "cw_down down 0 4f", "cw_down_b down_b 0 4f",
              "", "* BOTH PUMPS IN ACQUISITION AT CODE 15, OUTPUTS HELD",
              f"vp_out p_out 0 {middle}", f"vi_out i_out 0 {middle}", f"vdump dump 0 {middle}",
              "xproportional vdd 0 up up_b down down_b vdd 0 0 vdd vdd vdd vdd 0 bias_proportional p_out dump pump_proportional",
              "xintegral vdd 0 up up_b down down_b vdd 0 vdd vdd vdd vdd 0 bias_integral i_out dump pump_integral",
              ".options method=trap klu", f".tran 10p {PFD_EDGES[-1] + 12e-9:.4e} 0 10p",
              ".control", "run", "wrdata pfd.dat v(up) v(down)", "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def pfd_figures(corner):
    """The pulse width in phase, which is the time both pumps run, then the up pulse with feedback late."""
    data = np.loadtxt(corner.folder / "pfd.dat")
    span = PFD_LATE + 2e-9
    up = pulse_widths(data[:, 0], data[:, 1], corner.vdd / 2, PFD_EDGES, span)
    down = pulse_widths(data[:, 2], data[:, 3], corner.vdd / 2, PFD_EDGES, span)
    # the first pulse follows the start-up, so the second serves
    return float(0.5 * (up[1] + down[1])), float(up[2])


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
              f".tran 20p {DIVIDER_RELEASE + 34 * period:.4e} 0 20p", ".control", "run",
              "wrdata divider.dat v(in_p) v(reset) v(feedback)", "rusage time", ".endc", ".end", ""]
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
    lines += [".options method=trap klu", ".tran 0.2n 600n 0 0.2n", ".control", "run",
              "wrdata bias.dat v(enable) v(ready) " + " ".join(f"i(vsense_{name})" for name in BIAS_OUTPUTS),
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

def corner_jobs(corner):
    """Every deck of the corner's characterisation, and the ring points of each ring deck."""
    rings = {"ring_low": ring_points(corner, range(0, BANDS // 2), [band for band in TRIM_BANDS if band < BANDS // 2]),
             "ring_high": ring_points(corner, range(BANDS // 2, BANDS), [band for band in TRIM_BANDS if band >= BANDS // 2]),
             "ring_loaded": [(band, TRIM_REFERENCE, control) for band in TRIM_BANDS for control in loaded_controls(corner)]}
    jobs = {name: ring_deck(corner, name, points, name == "ring_loaded") for name, points in rings.items()}
    jobs |= {"pump_integral": pump_deck(corner, "pump_integral"), "filter": filter_deck(corner),
             "filter_hot": filter_deck(corner, 125), "modulation": modulation_deck(corner),
             "pump_proportional": pump_deck(corner, "pump_proportional"), "divider": divider_deck(corner),
             "pfd": pfd_deck(corner), "buffer": buffer_deck(corner), "bias": bias_deck(corner)}
    return jobs, rings


def run_jobs(corner, jobs):
    """Runs the decks two at a time and returns each one's output."""
    outputs = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    futures = {pool.submit(ngspice, corner.folder, name, deck): name for name, deck in jobs.items()}
    try:
        for future in concurrent.futures.as_completed(futures):
            outputs[futures[future]] = future.result()
    finally:
        # a failed deck stops the ones not yet started
        pool.shutdown(cancel_futures=True)
    return outputs


def parse(corner, outputs, rings):
    """Figures of the corner's decks, and the ring table scaled by the divider's load."""
    found = {name: figures(text, name) for name, text in outputs.items()}
    free = ring_frequencies(corner, "ring_low", rings["ring_low"]) | ring_frequencies(corner, "ring_high", rings["ring_high"])
    loaded = ring_frequencies(corner, "ring_loaded", rings["ring_loaded"])
    frequencies, factor = ring_table(corner, free, loaded)
    found["ring"] = {f"divider_load_b{band}_v{index}": value for band, row in zip(TRIM_BANDS, factor)
                     for index, value in enumerate(row)}
    found["ring_factor"] = factor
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
    jobs = {name: ring_deck(corner, name, points, False, temp) for name, points in rings.items()}
    jobs[f"modulation_{tag}"] = modulation_deck(corner, temp)
    return jobs, rings


def at_temperature(corner, parameters, outputs, rings, factor, temp):
    """A copy of the corner's Parameters with the ring, the modulation DAC and the calibration leg at
    another temperature. The divider's load and the trim steps are the corner's, and the ring's points
    outside the usable control range keep the corner's ratio to its nearest point inside. At 125 C the
    hot leakage stands in for the corner's."""
    tag = temperature_tag(temp)
    free = {}
    for name, points in rings.items():
        free |= ring_frequencies(corner, name, points)
    controls = loaded_controls(corner)

    def scale(band, control):
        along = [float(np.interp(control, controls, row)) for row in factor]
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
    count = len(held_voltages(corner))
    modulation = {"codes": MODULATION_CODES,
                  "up": [[take(mod, f"modulation_up_chop{chop}_c{code}", where)
                          for code in MODULATION_CODES] for chop in (0, 1)],
                  "down": [[take(mod, f"modulation_down_chop{chop}_c{code}", where)
                            for code in MODULATION_CODES] for chop in (0, 1)]}
    calibration = {"voltage": held_voltages(corner),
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
    integral = [take(filt, f"preset_integral_{index}", "filter") for index in range(len(held))]
    control = [take(filt, f"preset_control_{index}", "filter") for index in range(len(held))]
    try:
        preset_voltage, conductance, control_ratio = preset_fit(held, integral, control)
    except MeasurementError as error:
        raise SimulationError(f"filter: preset: {error}") from None
    buffer_capacitance = take(filt, "buffer_capacitance", "filter")
    if buffer_capacitance <= 0:
        raise SimulationError("filter: the buffer's output does not look capacitive at 100 MHz")
    c1 = take(filt, "c1", "filter")

    ready, settle = bias_figures(corner)
    pulse, _ = pfd_figures(corner)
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
        pfd_reset=pulse,
        divider_delay=delay, divider_release_offset=extra, count_gate_delay=COUNT_GATE_DELAY,
        bias_ready_delay=ready, bias_settle_delay=settle,
        pump_charge=PUMP_CHARGE, modulation_charge=MODULATION_CHARGE,
        leakage=leakage, leakage_hot=leakage_hot,
        runs=[f"benches/characterise.py at corner {corner.name} in {folder_name(corner.folder)}",
              "pump_charge and modulation_charge are the 20 aC bounds of rows pump_charge_mismatch and "
              "modulation_charge, not simulated here",
              f"count_gate_delay is a fixed {COUNT_GATE_DELAY * 1e9:g} ns, which the logic bench sweeps"],
    )


def folder_name(folder):
    try:
        return str(folder.resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def characterise(corner):
    """Parameters at the corner, and the divider's load on the ring at the bands and controls where it was run."""
    found, frequencies = run_decks(corner)
    return build(corner, found, frequencies), found["ring"]


def report(parameters, load):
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
