#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from karvel import analysis, jitter  # noqa: E402
from karvel.core import Core  # noqa: E402
from karvel.edges import MeasurementError, crossings  # noqa: E402
from karvel.parameters import ParameterError, Parameters  # noqa: E402
from karvel.ring import lock_point, search, window_frequencies  # noqa: E402

REFERENCE = 50e6
RATIOS = (8, 16)
BANDS = 16
TRIMS = 8
TRIM_MIDDLE = 4
GAIN_STEP = 0.06            # either side of mid-control, as in the ring bench
MARGIN = 0.5                # usable control range above vss and below vdd
EDGE = 100e-12
PROCESSES = 2
TYPICAL = ROOT / "model" / "karvel" / "data" / "tt.json"
ACQUISITION_BANDWIDTH = 500e3   # the pump code's aim in acquisition, as the calibration sets it

# LOCK SEARCH
SEARCH_STEPS = 50           # time steps a period of the fastest band
WARM_UP = 6e-9
SETTLE_FIRST = 15e-9       # bias and v_to_i from their DC point
SETTLE_BAND = 3e-9
SETTLE_TRIM = 13e-9
SETTLE_CONTROL = 9e-9
WINDOWS = (8.5e-9, 7e-9, 5e-9, 4e-9)   # per quarter of the bands, two periods or more at ss and 125 C

# KICKS
STEPS = 200                 # time steps a period
KICK_START = 25e-9          # bias, v_to_i and the starve nodes settled
KICKS = 20
KICK_SPACING = 4            # periods between kicks on a ring node
KICK_SETTLE = 2             # periods after a kick before its lasting shift is read
KICK_CHARGE = 2e-15         # about 2% of a phase node's charge swing
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
KICK_DURATION = 2 * KICK_RISE + KICK_FLAT
ORDER = 7                   # kick j lands at phase (7 j mod 20) / 20, so neighbours in time are far apart in phase
BUFFER_KICKS = 20
PHASES = 24                 # bias points a cycle; a sixth and a half of a cycle are whole steps

# NOISE
NOISE_FREQUENCIES = (1e3, 1e9)   # decade points, per-generator spectra
FLICKER_BAND = (1e4, 1e8)        # where K is read
GRID = (10.0, 3e10, 40)          # budget grid: start, stop, points a decade

PORTS = ["vdd", "vss", "starve_p", "starve_n", "band0", "band1", "band2", "band3", "out_p", "out_n"]
BUFFER_PORTS = ["vdd", "vss", "in_p", "in_n", "enable", "out"]
FAILURE = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector|singular matrix")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
STATIC = re.compile(r"band[0-3]_b$")
RING_NET = re.compile(r"(phase|head|foot)([123])_([pn])$|cap([123])_([pn])([0-3])$|out_([pn])$")


class SimulationError(RuntimeError):
    """An ngspice run failed or left no data."""


# NETLIST

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str

    @property
    def inner(self):
        """ngspice's name of the model device inside the kit's subcircuit."""
        return f"m{self.model}"


def subcircuits(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            cells[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif key == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(line)
    return cells


def devices(cell, name):
    found = []
    for line in cell["lines"]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        position = next((index for index, word in enumerate(words) if MOS.fullmatch(word)), None)
        if position is None:
            continue
        if position != 5:
            raise MeasurementError(f"{name}: {words[0]} has {position - 1} nodes, not four")
        drain, gate, source, body = (word.lower() for word in words[1:5])
        found.append(Device(words[0].lower(), drain, gate, source, body, words[5].lower(), " ".join(words[6:])))
    if not found:
        raise MeasurementError(f"{name}: no MOS device in the netlist")
    return found


def cell_of(cells, name):
    if name not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return cells[name]


def divider_input(cells):
    """The divider's input inverters and the gates they drive, as a subcircuit on vdd, vss, in_p and in_n.
    The rest of the divider is left out: the ring sees only the input gates, and the held counter
    cost nine tenths of the run time."""
    cell = cell_of(cells, "divider")
    ports = cell["ports"]
    if ports[:4] != ["vdd", "vss", "in_p", "in_n"]:
        raise MeasurementError(f"divider ports begin {ports[:4]}, not vdd vss in_p in_n")
    parts = devices(cell, "divider")
    first = [device for device in parts if device.gate in ("in_p", "in_n")]
    inner = {device.drain for device in first}
    second = [device for device in parts if device.gate in inner and device not in first]
    kept = first + second
    driven = {"vdd", "vss", "in_p", "in_n"} | inner | {device.drain for device in second}
    for device in kept:
        for node in (device.source, device.body):
            if node not in driven:
                raise MeasurementError(f"divider input: {device.name} has its source or body on {node}, "
                                       "which the input stages do not drive")
    names = {device.name for device in kept}
    lines = []
    for line in cell["lines"]:
        words = line.split()
        key = words[0].lower()
        if key in names:
            lines.append(line)
        elif key.startswith("c") and all(word.lower() in driven for word in words[1:3]):
            lines.append(line)
    return "\n".join([".subckt divider_input vdd vss in_p in_n"] + lines + [".ends divider_input"])


# CORNER

class Corner:
    def __init__(self):
        try:
            env = os.environ
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
        except KeyError as missing:
            sys.exit(f"jitter: {missing} is not set; run it as a signoff command bench")
        self.cells = subcircuits(self.netlist)
        self.ring = devices(cell_of(self.cells, "ring"), "ring")
        self.buffer = devices(cell_of(self.cells, "clock_buffer"), "clock_buffer")
        if cell_of(self.cells, "ring")["ports"] != PORTS:
            raise MeasurementError(f"ring ports are {self.cells['ring']['ports']}, not {PORTS}")
        if cell_of(self.cells, "clock_buffer")["ports"] != BUFFER_PORTS:
            raise MeasurementError(f"clock_buffer ports are {self.cells['clock_buffer']['ports']}")
        self.divider = divider_input(self.cells)
        self.middle = round(self.vdd / 2, 4)


class Simulator:
    """Runs decks in the bench's folder, two at once at most, and adds up their CPU time."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(PROCESSES)

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        with self.lock:
            self.cpu += usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0 or FAILURE.search(text):
            raise SimulationError(f"ngspice failed on {path}; see {log}")
        return text

    def map(self, jobs):
        """jobs: (name, deck) pairs; returns their logs in order."""
        return list(self.pool.map(lambda job: self.run(*job), jobs))


def table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as file:
            names = file.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasurementError(f"{path}: {problem}") from None
    if not names or data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: the columns do not match their names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


# OSCILLATOR DECK

def pwl(values, times):
    points = [f"0 {values[0]:.5g}"]
    for before, after, time in zip(values, values[1:], times[1:]):
        if after != before:
            points += [f"{time:.6e} {before:.5g}", f"{time + EDGE:.6e} {after:.5g}"]
    return "pwl(" + " ".join(points) + ")"


def oscillator_deck(corner, title, steps, stop, step, saves, data, extra=""):
    """The ring driven by v_to_i and the bias block, with the divider's input and the clock buffer into
    the pad-driver input on its outputs. steps holds (time, band, trim, control) from time 0."""
    vdd = corner.vdd
    times = [time for time, _, _, _ in steps]
    sources = []
    for bit in range(4):
        levels = [vdd * ((band >> bit) & 1) for _, band, _, _ in steps]
        sources += [f"vband{bit} band{bit}_drive 0 {pwl(levels, times)}", f"rband{bit} band{bit}_drive band{bit} 1k"]
    for bit in range(3):
        levels = [vdd * ((trim >> bit) & 1) for _, _, trim, _ in steps]
        sources += [f"vtrim{bit} trim{bit}_drive 0 {pwl(levels, times)}", f"rtrim{bit} trim{bit}_drive trim{bit} 1k"]
    sources += [f"vcontrol control_drive 0 {pwl([control for _, _, _, control in steps], times)}",
                "rcontrol control_drive control 1k"]
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
{corner.divider}

* SUPPLIES
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
vload load_supply 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 1k

* BAND, TRIM AND CONTROL
{chr(10).join(sources)}

* OSCILLATOR
xbias bias_supply 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias
xload_proportional bias_proportional bias_proportional bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_integral bias_integral bias_integral bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_modulation bias_modulation bias_modulation bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_buffer bias_buffer bias_buffer bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i
xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring

* NEXT STAGES
xdivider load_supply 0 out_p out_n divider_input
xclock load_supply 0 out_p out_n load_supply ck_out clock_buffer
xpad_n pad_out ck_out 0 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4
xpad_p pad_out ck_out load_supply load_supply sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8
cpad pad_out 0 20f
cw_out_p out_p 0 3f
cw_out_n out_n 0 3f
{extra}
* The ring starts from held outputs, and the nodesets keep the bias and v_to_i off their off states.
.ic v(out_p)=0 v(out_n)={vdd}
.nodeset v(xbias.nbias)=0.77 v(xbias.pbias)={vdd - 0.9} v(xvtoi.falling_mirror)={vdd - 0.7} v(xvtoi.falling_gate)=0.6 v(xvtoi.falling_source)=0.6
.options method=trap bypass=0 klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set wr_vecnames
set wr_singlescale
run
wrdata {data} {' '.join(saves)}
.endc
.end
"""


def differential(waveform):
    return waveform["v(out_p)"] - waveform["v(out_n)"]


# LOCK POINT

def band_window(band):
    return WINDOWS[band * len(WINDOWS) // BANDS]


def sweep(points, settles):
    """Steps and measured windows of a list of (band, trim, control) points."""
    steps, windows, time = [(0.0, *points[0])], [], WARM_UP
    for index, (point, settle) in enumerate(zip(points, settles)):
        if index:
            steps.append((time, *point))
        windows.append((time + settle, time + settle + band_window(point[0])))
        time += settle + band_window(point[0])
    return steps, windows, time + 0.5e-9


def measure(corner, simulator, runs):
    """runs: name -> (points, settles); returns name -> frequencies (Hz)."""
    jobs, shapes = [], {}
    for name, (points, settles) in runs.items():
        steps, windows, stop = sweep(points, settles)
        step = 1 / (SEARCH_STEPS * 1.2e9)
        jobs.append((name, oscillator_deck(corner, f"Karvel jitter bench, lock search {name}", steps, stop, step,
                                           ["v(out_p)", "v(out_n)"], f"{name}.dat")))
        shapes[name] = windows
    simulator.map(jobs)
    found = {}
    for name, windows in shapes.items():
        waveform = table(corner.folder / f"{name}.dat")
        found[name] = window_frequencies(waveform["time"], differential(waveform), 0.0, windows)
    return found


def lock_points(corner, simulator):
    """Band, trim, control and local gain g at each lock point, by the sequencer's search at mid-control
    and a parabola through three controls."""
    middle = corner.middle
    bands = [(band, TRIM_MIDDLE, middle) for band in range(BANDS)]
    found = measure(corner, simulator, {"search_bands": (bands, [SETTLE_FIRST] + [SETTLE_BAND] * (BANDS - 1))})["search_bands"]
    at_middle = dict(zip(range(BANDS), found))

    chosen = {ratio: search(lambda band, trim: at_middle[band], ratio * REFERENCE)[0] for ratio in RATIOS}
    runs = {f"search_trims_n{ratio}": ([(chosen[ratio], trim, middle) for trim in range(TRIMS)], [SETTLE_FIRST] + [SETTLE_TRIM] * (TRIMS - 1))
            for ratio in RATIOS}
    found = measure(corner, simulator, runs)
    picks = {}
    for ratio in RATIOS:
        trims = dict(zip(range(TRIMS), found[f"search_trims_n{ratio}"]))

        def frequency(band, trim):
            return trims[trim] if band == chosen[ratio] else at_middle[band]
        picks[ratio] = search(frequency, ratio * REFERENCE)
        if picks[ratio][0] != chosen[ratio]:
            raise MeasurementError(f"N = {ratio}: the band moved from {chosen[ratio]} to {picks[ratio][0]}")

    controls = [round(middle - GAIN_STEP, 4), middle, round(middle + GAIN_STEP, 4)]
    runs = {f"search_gain_n{ratio}": ([(*picks[ratio], control) for control in controls],
                                      [SETTLE_FIRST, SETTLE_CONTROL, SETTLE_CONTROL]) for ratio in RATIOS}
    found = measure(corner, simulator, runs)
    points = {}
    for ratio in RATIOS:
        control, gain = lock_point(controls, found[f"search_gain_n{ratio}"], ratio * REFERENCE)
        if not MARGIN <= control <= corner.vdd - MARGIN:
            raise MeasurementError(f"N = {ratio}: lock at {control:.3f} V, outside the usable control range")
        points[ratio] = {"band": picks[ratio][0], "trim": picks[ratio][1], "control": control, "g": gain,
                         "period": 1 / (ratio * REFERENCE)}
    return points


# KICK RUNS

def kick_source(name, node, times, charge):
    level = charge / (KICK_RISE + KICK_FLAT)
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_RISE:.6e} {level:.5g}",
                   f"{time + KICK_RISE + KICK_FLAT:.6e} {level:.5g}", f"{time + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def ring_kicks(period):
    return [KICK_START + (index * KICK_SPACING + (ORDER * index % KICKS) / KICKS) * period for index in range(KICKS)]


def buffer_kicks(period, nodes):
    """Kicks on the buffer's nodes in turn, one a period, each a twentieth of a cycle later in phase,
    so every node sees every phase. The buffer forgets a kick within a period."""
    count = BUFFER_KICKS * len(nodes)
    times = [KICK_START + index * (1 + 1 / BUFFER_KICKS) * period for index in range(count)]
    return {node: times[offset::len(nodes)] for offset, node in enumerate(nodes)}


# NODES AND SYMMETRY

def ring_net(net):
    """(kind, stage, half, bit) of a ring net, or None for a port or rail."""
    match = RING_NET.match(net)
    if not match:
        return None
    if match.group(1):
        return match.group(1), int(match.group(2)), match.group(3), None
    if match.group(4):
        return "cap", int(match.group(4)), match.group(5), int(match.group(6))
    return "phase", 3, match.group(7), None


def net_name(kind, stage, half, bit=None):
    if kind == "cap":
        return f"cap{stage}_{half}{bit}"
    if kind == "phase" and stage == 3:
        return f"out_{half}"
    return f"{kind}{stage}_{half}"


def enabled_bits(band):
    """Capacitor bits whose switch is on: the switch gates are the inverted band bits."""
    return [bit for bit in range(4) if not (band >> bit) & 1]


def kicked_nets(band):
    """Nets kicked at a lock point: every switching net of the first and the output stage of the p half.
    The second stage stands for the first shifted by two thirds of a period, the n half for the p half
    shifted by a half."""
    nets = []
    for stage in (1, 3):
        nets += [net_name("phase", stage, "p"), f"head{stage}_p", f"foot{stage}_p"]
        nets += [net_name("cap", stage, "p", bit) for bit in enabled_bits(band)]
    return nets


def derived(net, measured, band):
    """h of a ring net on the PHASES grid, from the measured nets and the ring's symmetry.
    A capacitor behind an open switch holds its charge, so its h is zero."""
    if net in measured:
        return measured[net]
    parts = ring_net(net)
    if parts is None:
        raise MeasurementError(f"ring net {net} has no impulse sensitivity")
    kind, stage, half, bit = parts
    if kind == "cap" and bit not in enabled_bits(band):
        return np.zeros(PHASES)
    shift = 0.0
    if half == "n":
        shift += 0.5
    if stage == 2:
        stage, shift = 1, shift + 2 / 3
    source = net_name(kind, stage, "p", bit)
    if source not in measured:
        raise MeasurementError(f"ring net {net} stands on {source}, which was not kicked")
    steps = round((shift % 1.0) * PHASES)
    return np.roll(measured[source], steps)


# DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def top_net(instance, ports, mapping, net):
    if net in ports:
        return mapping[ports.index(net)]
    return f"{instance}.{net}"


RING_MAP = ["vdd", "0", "starve_p", "starve_n", "band0", "band1", "band2", "band3", "out_p", "out_n"]
BUFFER_MAP = ["load_supply", "0", "out_p", "out_n", "load_supply", "ck_out"]


def noise_deck(corner, title, groups, voltages, data):
    """Copies of the devices at each bias point, every terminal held at its voltage from the reference run.
    Each drain current is sensed by a 0 V source and added through a 1 ohm CCVS into one output, so the
    per-device noise at that output is the device's channel noise current."""
    lines = [title, f".include {corner.header}", ""]
    chain, index, probes, currents = "0", 0, [], []
    for phase in range(PHASES):
        held = {}
        for key, (instance, ports, mapping, parts) in groups.items():
            for device in parts:
                nodes = []
                for net in (device.drain, device.gate, device.source, device.body):
                    top = top_net(instance, ports, mapping, net)
                    if top not in held:
                        held[top] = f"h{phase}_{len(held)}"
                        value = 0.0 if top == "0" else voltages[phase][top]
                        lines.append(f"v{held[top]} {held[top]} 0 {value:.6f}")
                    nodes.append(held[top])
                copy = f"x{phase}_{key}_{device.name[1:]}"
                lines += [f"vs{phase}_{key}_{device.name[1:]} {nodes[0]} d{phase}_{key}_{device.name[1:]} 0",
                          f"{copy} d{phase}_{key}_{device.name[1:]} {' '.join(nodes[1:])} {device.model} {device.parameters}",
                          f"hs{index} s{index} {chain} vs{phase}_{key}_{device.name[1:]} 1"]
                chain = f"s{index}"
                index += 1
                probes.append(f"@m.{copy}.{device.inner}[gm]")
                currents.append(f"vs{phase}_{key}_{device.name[1:]}#branch")
    start, stop = NOISE_FREQUENCIES
    lines += ["vinput input 0 0 ac 1", "rinput input 0 1", "",
              ".control", "set wr_vecnames", "set wr_singlescale", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [f"print {current}" for current in currents]
    lines += [f"noise v({chain}) vinput dec 1 {start:g} {stop:g} 1", "setplot noise1", f"wrdata {data} all",
              ".endc", ".end", ""]
    return "\n".join(lines)


def printed(text, names):
    values = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text):
        values[name.lower()] = value
    found = {}
    for name in names:
        if name.lower() not in values:
            raise MeasurementError(f"ngspice printed no {name}")
        try:
            found[name] = float(values[name.lower()])
        except ValueError:
            raise MeasurementError(f"{name} = {values[name.lower()]} is not a number") from None
    return found


def device_noise(path, copies):
    """White PSD (A^2/Hz) and flicker coefficient K (A^2) of each copy, from the per-generator spectra."""
    spectra = table(path)
    frequency = spectra.get("frequency")
    if frequency is None:
        raise MeasurementError(f"{path}: no frequency column")
    band = (frequency >= FLICKER_BAND[0] * 0.999) & (frequency <= FLICKER_BAND[1] * 1.001)
    if band.sum() < 3:
        raise MeasurementError(f"{path}: fewer than three frequencies between {FLICKER_BAND[0]:g} and {FLICKER_BAND[1]:g} Hz")
    white, flicker = {}, {}
    for copy, inner in copies:
        prefix = f"onoise.m.{copy}.{inner}."
        parts = {name[len(prefix):]: column for name, column in spectra.items() if name.startswith(prefix)}
        if "1overf" not in parts or len(parts) < 2:
            raise MeasurementError(f"{path}: no noise generators for {copy}")
        flicker[copy] = float(np.mean(parts["1overf"][band] ** 2 * frequency[band]))
        white[copy] = float(np.mean(sum(column[band] ** 2 for name, column in parts.items() if name != "1overf")))
    return white, flicker


# CONTROL PATH

def control_deck(corner, title, point, output, body, data):
    vdd = corner.vdd
    bits = [f"vband{bit} band{bit} 0 {vdd * ((point['band'] >> bit) & 1)}" for bit in range(4)]
    bits += [f"vtrim{bit} trim{bit} 0 {vdd * ((point['trim'] >> bit) & 1)}" for bit in range(3)]
    start, stop = 1.0, 3e10
    return f"""{title}
.include {corner.header}
.include {corner.netlist}

vdd vdd 0 {vdd}
venable enable 0 {vdd}
{chr(10).join(bits)}
xbias vdd 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias
xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i

* The ring is held on one side by its outputs, so it loads the starve nodes with its gates and makes no noise of its own here.
xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring
vhold_p out_p 0 0
vhold_n out_n 0 {vdd}
{body}
.options gmin=1e-15
.control
op
noise {output} dec 10 {start:g} {stop:g} 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata {data} all
.endc
.end
"""


def filter_body(corner, point, pump_code):
    """Pumps idle in tracking, the buffer and loop filter, C1 held at the lock point through a noiseless
    1 Gohm resistor so that the DC point exists."""
    vdd = corner.vdd
    codes = " ".join(f"code{bit}" for bit in range(5))
    code_sources = "\n".join(f"vcode{bit} code{bit} 0 {vdd * ((pump_code >> bit) & 1)}" for bit in range(5))
    modulation = " ".join(["0"] * 13)
    return f"""
* FILTER, IDLE PUMPS
{code_sources}
vup_b up_b 0 {vdd}
vdown_b down_b 0 {vdd}
xproportional vdd 0 0 up_b 0 down_b 0 0 0 {codes} bias_proportional control buffer pump_proportional
xintegral vdd 0 0 up_b 0 down_b 0 0 {codes} bias_integral integral buffer pump_integral
xmodulation vdd 0 {modulation} bias_modulation integral buffer pump_modulation
xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer 0 0 loop_filter
vhold hold 0 {point['control']:.4f} ac 1
rhold hold integral 1e9 noisy=0
"""


def oscillator_body(point, weights):
    return f"""
* CONTROL HELD, AND THE RING'S FRACTIONAL FREQUENCY FROM ITS STARVE NODES
vcontrol control 0 {point['control']:.4f} ac 1
xload_proportional bias_proportional bias_proportional vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_integral bias_integral bias_integral vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_modulation bias_modulation bias_modulation vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_buffer bias_buffer bias_buffer vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
eprobe probe 0 poly(2) starve_n 0 starve_p 0 0 {weights[0]:.6e} {weights[1]:.6e}
"""


def spectrum(path):
    data = table(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise MeasurementError(f"{path}: no {name}")
    return data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]


def log_interpolation(frequency, psd):
    frequency = np.asarray(frequency)
    psd = np.asarray(psd)
    if np.any(psd <= 0):
        raise MeasurementError("a control-path PSD is not positive")

    def value(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(psd)))
    return value


# LOOP

def loop_point(ratio):
    """Band, trim and pump code that the calibration picks with the typical parameters: the band and
    trim nearest the target at mid-control, and the pump code whose acquisition crossover lies nearest
    500 kHz. The jitter is read in tracking."""
    parameters = Parameters.load(TYPICAL)
    core = Core(parameters)
    target = ratio * REFERENCE
    band, trim = min(((band, trim) for band in range(BANDS) for trim in range(TRIMS)),
                     key=lambda choice: abs(core.oscillator(*choice, parameters.vdd / 2) - target))
    crossovers = {}
    for code in range(1, 32):
        try:
            point = analysis.operating_point(parameters, True, code, band, trim, ratio, core=core)
            crossovers[code] = analysis.crossover(point)[0]
        except ValueError:
            continue
    if not crossovers:
        raise MeasurementError("no pump code gives the acquisition loop a crossover")
    code = min(crossovers, key=lambda key: abs(crossovers[key] - ACQUISITION_BANDWIDTH))
    tracking = dict(acquire=False, pump_code=code, band=band, trim=trim, ratio=ratio)
    bandwidth, margin = analysis.crossover(analysis.operating_point(parameters, **tracking))
    return parameters, tracking, bandwidth, margin


# ONE LOCK POINT

def run_point(corner, simulator, ratio, point, report):
    period = point["period"]
    band = point["band"]
    steps = [(0.0, band, point["trim"], point["control"])]
    step = period / STEPS
    name = f"n{ratio}"
    times = ring_kicks(period)
    buffer_nets = sorted({net for device in corner.buffer for net in (device.drain, device.gate, device.source)
                          if net not in BUFFER_PORTS})
    switching = [net for net in buffer_nets if net in ("clock", "clock_b", "gated_b", "gated_mid", "drive1", "drive2")]
    plan = buffer_kicks(period, switching + ["out"])
    ring_stop = times[-1] + (KICK_SPACING + 1) * period
    stop = max(ring_stop, max(max(values) for values in plan.values()) + 3 * period)

    # REFERENCE AND RING KICKS
    ring_nets = sorted({net for device in corner.ring for net in (device.drain, device.gate, device.source)
                        if net not in PORTS})
    saves = ["v(out_p)", "v(out_n)", "v(ck_out)", "v(starve_p)", "v(starve_n)"]
    saves += [f"v(xring.{net})" for net in ring_nets] + [f"v(xclock.{net})" for net in buffer_nets]
    kick_saves = ["v(out_p)", "v(out_n)", "v(ck_out)"]
    title = f"Karvel jitter bench, N = {ratio}"
    jobs = [(f"{name}_reference", oscillator_deck(corner, f"{title}, reference", steps, stop, step, saves,
                                                  f"{name}_reference.dat"))]
    nets = kicked_nets(band)
    checks = {"phase2_p": KICK_CHARGE, "phase1_n": KICK_CHARGE}
    kicks = [(net, KICK_CHARGE) for net in nets] + [("phase1_p", -KICK_CHARGE)] + list(checks.items())
    for net, charge in kicks:
        label = f"{name}_kick_{net}" + ("_negative" if charge < 0 else "")
        extra = kick_source("ikick", top_net("xring", PORTS, RING_MAP, net), times, charge)
        jobs.append((label, oscillator_deck(corner, f"{title}, kicks on {net}", steps, ring_stop, step, kick_saves,
                                            f"{label}.dat", extra)))

    # BUFFER KICKS
    extra = "\n".join(kick_source(f"ikick_{net}", "ck_out" if net == "out" else f"xclock.{net}", values, KICK_CHARGE)
                      for net, values in plan.items())
    jobs.append((f"{name}_kick_buffer", oscillator_deck(corner, f"{title}, kicks on the clock buffer", steps,
                                                        stop, step, kick_saves,
                                                        f"{name}_kick_buffer.dat", extra)))
    simulator.map(jobs)

    reference = table(corner.folder / f"{name}_reference.dat")
    rising = crossings(reference["time"], differential(reference), 0.0)
    span = rising[(rising > KICK_START) & (rising < times[-1])]
    measured_period = float(np.mean(np.diff(span)))
    frequency = 1 / measured_period
    report(f"f_{ratio * 50}_mhz", frequency / 1e6, "ring frequency at the lock point, reference run")

    measured, spreads = {}, {}
    for net, charge in kicks:
        label = f"{name}_kick_{net}" + ("_negative" if charge < 0 else "")
        kicked = table(corner.folder / f"{label}.dat")
        h, spread = jitter.ring_sensitivity(
            (reference["time"], differential(reference)), (kicked["time"], differential(kicked)), times,
            KICK_DURATION, charge, measured_period, KICK_SETTLE, PHASES)
        spreads[label] = spread
        if charge < 0:
            measured["phase1_p_negative"] = h
        elif net in checks:
            measured[f"{net}_check"] = h
        else:
            measured[net] = h
    report(f"kick_unsettled_{ratio * 50}_ps", max(spreads.values()) * 1e12,
           "largest spread of the output offsets inside a reading window")

    def mismatch(first, second):
        return float(np.sqrt(np.mean((first - second) ** 2)) / np.sqrt(np.mean(second ** 2)))
    report(f"linearity_{ratio * 50}_pct", 100 * mismatch(measured["phase1_p_negative"], measured["phase1_p"]),
           "h of phase1_p from a negative kick against a positive one, rms difference")
    for net in checks:
        report(f"symmetry_{net}_{ratio * 50}_pct", 100 * mismatch(measured[f"{net}_check"], derived(net, {
            key: value for key, value in measured.items() if not key.endswith(("_check", "_negative"))}, band)),
            f"h of {net} kicked against its stand-in")
    kicked_h = {key: value for key, value in measured.items() if not key.endswith(("_check", "_negative"))}

    buffer_run = table(corner.folder / f"{name}_kick_buffer.dat")
    buffer_h = {net: jitter.buffer_sensitivity(
        (reference["time"], differential(reference), reference["v(ck_out)"]),
        (buffer_run["time"], differential(buffer_run), buffer_run["v(ck_out)"]),
        values, KICK_DURATION, KICK_CHARGE, measured_period, corner.vdd / 2, PHASES) for net, values in plan.items()}

    # BIAS POINTS
    edge = span[0] - measured_period if span.size else None
    if edge is None or edge < WARM_UP:
        raise MeasurementError("no whole period before the first kick")
    voltages = []
    for phase in range(PHASES):
        moment = edge + phase * measured_period / PHASES
        values = {}
        for column, samples in reference.items():
            if column.startswith("v("):
                values[column[2:-1]] = float(np.interp(moment, reference["time"], samples))
        values["vdd"] = corner.vdd
        values["load_supply"] = corner.vdd
        for bit in range(4):
            values[f"band{bit}"] = corner.vdd * ((band >> bit) & 1)
        voltages.append(values)

    # DEVICE NOISE
    def useful(device, h_of):
        return np.any(h_of(device.drain) != h_of(device.source))

    # The band inverters' outputs are static and not kicked, so their h is taken as zero.
    def ring_h(net):
        if (net in PORTS and net not in ("out_p", "out_n")) or STATIC.match(net):
            return np.zeros(PHASES)
        return derived(net, kicked_h, band)

    def buffer_net_h(net):
        return buffer_h.get(net, np.zeros(PHASES))

    ring_devices = [device for device in corner.ring if useful(device, ring_h)]
    buffer_devices = [device for device in corner.buffer if useful(device, buffer_net_h)]
    groups = {"r": ("xring", PORTS, RING_MAP, ring_devices), "b": ("xclock", BUFFER_PORTS, BUFFER_MAP, buffer_devices)}
    deck = noise_deck(corner, f"Karvel jitter bench, device noise at the bias points, N = {ratio}", groups, voltages,
                      f"{name}_devices.dat")
    log = simulator.run(f"{name}_devices", deck)

    copies, gm, current = [], {}, {}
    for phase in range(PHASES):
        for key, (_, _, _, parts) in groups.items():
            for device in parts:
                copy = f"x{phase}_{key}_{device.name[1:]}"
                copies.append((copy, device.inner))
    probes = printed(log, [f"@m.{copy}.{inner}[gm]" for copy, inner in copies]
                     + [f"vs{copy[1:]}#branch" for copy, _ in copies])
    white, flicker = device_noise(corner.folder / f"{name}_devices.dat", copies)

    def over_cycle(key, device, values):
        return np.array([values[f"x{phase}_{key}_{device.name[1:]}"] for phase in range(PHASES)])

    def sign(key, device):
        return np.array([1.0 if probes[f"vs{phase}_{key}_{device.name[1:]}#branch"] >= 0 else -1.0
                         for phase in range(PHASES)])

    c_ring, k_ring = 0.0, 0.0
    for device in ring_devices:
        a, b = ring_h(device.drain), ring_h(device.source)
        c = jitter.white_rate(a, b, over_cycle("r", device, white))
        direction = sign("r", device)
        k = jitter.flicker_rate(a * direction, b * direction, over_cycle("r", device, flicker))
        c_ring += c
        k_ring += k
    buffer_rate = sum(jitter.white_rate(buffer_net_h(device.drain), buffer_net_h(device.source),
                                        over_cycle("b", device, white)) for device in buffer_devices)
    edge_rms = math.sqrt(buffer_rate * measured_period)

    # STARVE GAINS
    # The extracted ring draws half of each tail device's fingers with drain and source swapped, so the
    # sign of a gate step's current comes from the sensed current, not from the netlist's order.
    weights = []
    for port in ("starve_n", "starve_p"):
        total = np.zeros(PHASES)
        for device in corner.ring:
            if device.gate != port:
                continue
            if device not in ring_devices:
                raise MeasurementError(f"{device.name} on {port} has no noise copy")
            gains = np.array([probes[f"@m.x{phase}_r_{device.name[1:]}.{device.inner}[gm]"] for phase in range(PHASES)])
            polarity = 1.0 if "nfet" in device.model else -1.0
            total += (ring_h(device.drain) - ring_h(device.source)) * polarity * sign("r", device) * gains
        weights.append(float(np.mean(total)))

    # CONTROL PATH
    parameters, tracking, bandwidth, margin = loop_point(ratio)
    jobs = [(f"{name}_filter", control_deck(corner, f"Karvel jitter bench, filter noise at N = {ratio}", point,
                                            "v(control) vhold", filter_body(corner, point, tracking["pump_code"]),
                                            f"{name}_filter.dat")),
            (f"{name}_vtoi", control_deck(corner, f"Karvel jitter bench, v_to_i noise at N = {ratio}", point,
                                          "v(probe) vcontrol", oscillator_body(point, weights), f"{name}_vtoi.dat"))]
    simulator.map(jobs)
    filter_frequency, filter_out, _ = spectrum(corner.folder / f"{name}_filter.dat")
    vtoi_frequency, vtoi_out, vtoi_in = spectrum(corner.folder / f"{name}_vtoi.dat")
    # v_to_i's output noise is referred to its input through the low-frequency gain, because its own
    # noise enters after the starve nodes' pole, where the input-referred PSD would rise without bound.
    gain_low = float(vtoi_out[0] / vtoi_in[0])
    report(f"g_{ratio * 50}_per_v", point["g"], "local gain (df/dV)/f from the lock search")
    report(f"g_starve_{ratio * 50}_per_v", gain_low, "the same from the kicks, device gm and v_to_i's DC gain")

    # BUDGET
    f = np.geomspace(GRID[0], GRID[1], int(GRID[2] * math.log10(GRID[1] / GRID[0])) + 1)
    sources = [jitter.Source("ring", c=c_ring, k=k_ring),
               jitter.Source("filter", control_psd=log_interpolation(filter_frequency, filter_out ** 2), gain=point["g"]),
               jitter.Source("v_to_i", control_psd=log_interpolation(vtoi_frequency, (vtoi_out / gain_low) ** 2), gain=point["g"]),
               jitter.Source("clock_buffer", edge=edge_rms)]
    shaping = jitter.loop_shaping(f, parameters, tracking)
    figures = jitter.budget(sources, f, measured_period, shaping)
    sx = {source.name: jitter.time_psd(source, f) * shaping for source in sources if source.spectral}
    return {"ratio": ratio, "frequency": frequency, "c": c_ring, "k": k_ring, "figures": figures,
            "bandwidth": bandwidth, "margin": margin, "tracking": tracking, "f": f, "sx": sx,
            "edge": edge_rms}


# MAIN

def main():
    corner = Corner()
    simulator = Simulator(corner.folder)

    def report(name, value, about=""):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        if about:
            print(f"# {about}")
        print(f"{name} = {value:.6g}")

    try:
        points = lock_points(corner, simulator)
        for ratio, point in points.items():
            print(f"# N = {ratio}: band {point['band']}, trim {point['trim']}, control {point['control']:.4f} V")
        results = {ratio: run_point(corner, simulator, ratio, points[ratio], report) for ratio in RATIOS}
    finally:
        simulator.pool.shutdown(wait=True, cancel_futures=True)

    print("# loop in tracking with the committed typical parameters at every corner, as the calibration sets "
          "both bandwidths from its counts")
    sigma = {}
    for ratio, result in results.items():
        mhz = ratio * 50
        figures = result["figures"]
        sigma[mhz] = figures["total"]
        print(f"# N = {ratio}: pump code {result['tracking']['pump_code']}, tracking bandwidth "
              f"{result['bandwidth'] / 1e3:.2f} kHz, phase margin {result['margin']:.1f} deg")
        print(f"period_rms_{mhz}_ps = {figures['total'] * 1e12:.4f}")
        print(f"ring_c_{mhz}_s = {result['c']:.4e}")
        print(f"ring_k_{mhz} = {result['k']:.4e}")
        for source in ("ring", "filter", "v_to_i", "clock_buffer"):
            print(f"{source}_{mhz}_ps = {figures[source] * 1e12:.4f}")
            print(f"{source}_share_{mhz}_pct = {100 * figures[source] ** 2 / figures['total'] ** 2:.2f}")
        print(f"clock_buffer_edge_{mhz}_ps = {result['edge'] * 1e12:.4f}")
        print(f"# rms time error against an ideal clock in lock, for the design review and not a row: the loop-shaped "
              f"S_x of {', '.join(sorted(result['sx']))} integrated from {result['f'][0]:g} to {result['f'][-1]:g} Hz, "
              "without the clock buffer's edge noise. It is a linear estimate, which no longer holds once it "
              "nears a tenth of a period")
        print(f"phase_rms_{mhz}_ps = {jitter.time_error(result['f'], sum(result['sx'].values())) * 1e12:.4f}")
    worst, value = jitter.worst(sigma)
    print(f"period_rms_ps = {value * 1e12:.4f}")
    print(f"# worst at {worst} MHz")

    np.savez(corner.folder / "phase_noise.npz", corner=corner.name, **{
        f"n{ratio}_{key}": value for ratio, result in results.items()
        for key, value in [("f", result["f"]), ("frequency", result["frequency"]),
                           ("total_ps", result["figures"]["total"] * 1e12),
                           ("buffer_ps", result["figures"]["clock_buffer"] * 1e12)]
        + [(f"sx_{name}", sx) for name, sx in result["sx"].items()]})
    print(f"cpu_minutes = {(simulator.cpu + resource.getrusage(resource.RUSAGE_SELF).ru_utime) / 60:.2f}")


# PLOT

def plot(folder, image, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(folder) / "phase_noise.npz"
    try:
        data = np.load(path)
    except (OSError, ValueError) as problem:
        sys.exit(f"jitter: {path}: {problem}")
    ratios = sorted({int(key.split("_")[0][1:]) for key in data.files if key.startswith("n")})
    if not ratios:
        sys.exit(f"jitter: {path} holds no lock point")
    figure, axes = plt.subplots(1, len(ratios), figsize=(5 * len(ratios), 4), squeeze=False, sharey=True)
    top = -180.0
    for axis, ratio in zip(axes[0], ratios):
        f = data[f"n{ratio}_f"]
        f0 = float(data[f"n{ratio}_frequency"])
        total = np.zeros_like(f)
        for key in sorted(data.files):
            if key.startswith(f"n{ratio}_sx_"):
                total += data[key]
                axis.semilogx(f, jitter.phase_noise_dbc(f, data[key], f0), lw=1, label=key.split("_sx_")[1])
        level = jitter.phase_noise_dbc(f, total, f0)
        axis.semilogx(f, level, "k--", lw=1, label="sum")
        top = max(top, float(np.max(level[(f >= 1e2) & (f <= 1e9)])))
        title_line = f"{f0 / 1e6:.0f} MHz, {float(data[f'n{ratio}_total_ps']):.2f} ps rms period jitter"
        if f"n{ratio}_buffer_ps" in data.files:
            title_line += f", clock buffer {float(data[f'n{ratio}_buffer_ps']):.2f} ps (white edge noise, not drawn)"
        axis.set_title(title_line, fontsize=8)
        axis.set_xlabel("offset frequency (Hz)")
        axis.set_xlim(1e2, 1e9)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    axes[0][0].set_ylim(-180, 10 * math.ceil(top / 10) + 10)
    axes[0][0].set_ylabel("L(f) in lock (dBc/Hz)")
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    if sys.argv[1:2] == ["plot"]:
        arguments = sys.argv[2:]
        title = ""
        if "--title" in arguments:
            index = arguments.index("--title")
            title = " ".join(arguments[index + 1:index + 2])
            del arguments[index:index + 2]
        if len(arguments) != 2:
            sys.exit("usage: jitter.py plot RUNDIR IMAGE.png [--title TEXT]")
        plot(arguments[0], arguments[1], title)
        sys.exit()
    try:
        main()
    except (MeasurementError, SimulationError, ParameterError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"jitter: {problem}")
