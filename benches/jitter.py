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
sys.path.insert(0, str(ROOT / "benches"))
from karvel import analysis, jitter  # noqa: E402
from karvel.edges import MeasurementError, crossings  # noqa: E402
from karvel.ring import lock_point, search, window_frequencies  # noqa: E402
from characterise import divider_input  # noqa: E402
from slots import slot  # noqa: E402

REFERENCE = 50e6
RATIOS = (8, 16)
BANDS = 16
TRIMS = 8
TRIM_MIDDLE = 4
GAIN_STEP = 0.06            # either side of mid-control, as in the ring bench
MARGIN = 0.5                # usable control range above vss and below vdd
EDGE = 100e-12
PROCESSES = 4
CHECK_CORNERS = ("tt",)     # elsewhere the check kicks run from `make jitter-checks`
RTL = ROOT / "rtl"

# LOCK SEARCH
SEARCH_STEPS = 50           # time steps a period of the fastest band
FASTEST = 1.2e9             # the top band at mid-control, fast corner
REACH = 1.3                 # highest frequency of a band's trims and controls against its own at trim 4 and mid-control
WARM_UP = 6e-9
SETTLE_FIRST = 15e-9       # bias and v_to_i from their DC point
SETTLE_BAND = 3e-9
SETTLE_TRIM = 13e-9
SETTLE_CONTROL = 9e-9
WINDOWS = (8.5e-9, 7e-9, 5e-9, 4e-9)   # per quarter of the bands, two periods or more at ss and 125 C

# KICKS
STEPS = 150                 # time steps a period; h within 2% rms of 200 a period at 800 MHz
KICK_START = 15e-9          # bias, v_to_i and the starve nodes settled
KICKS = 20
KICK_SPACING = 3            # least periods between kicks on a ring node
KICK_SETTLE = 2             # periods after a kick before its lasting shift is read
KICK_CHARGE = 2e-15         # about 2% of a phase node's charge swing
KICK_RISE = 5e-12
KICK_FLAT = 10e-12
KICK_DURATION = 2 * KICK_RISE + KICK_FLAT
ORDER = 7                   # kick j lands at phase (7 j mod 20) / 20, so neighbours in time are far apart in phase
BUFFER_KICKS = 20
BUFFER_RUNS = 3             # the buffer's nodes are kicked in this many runs, so the reference run stays short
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
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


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
        self.divider = divider_input(self.netlist)
        self.middle = round(self.vdd / 2, 4)



class Simulator:
    """Runs decks in the bench's folder, PROCESSES at once at most, and adds up their CPU time by stage."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(PROCESSES)

    def run(self, name, deck, stage="other"):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as output, slot():
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        with self.lock:
            self.cpu[stage] = self.cpu.get(stage, 0.0) + usage.ru_utime + usage.ru_stime
            with open(self.folder / "cpu.csv", "a") as record:
                record.write(f"{name},{stage},{usage.ru_utime + usage.ru_stime:.1f}\n")
        text = log.read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0 or FAILURE.search(text):
            raise SimulationError(f"ngspice failed on {path}; see {log}")
        return text

    def map(self, jobs):
        """jobs: (name, deck, stage) triples; returns their logs by name."""
        return dict(zip([job[0] for job in jobs], self.pool.map(lambda job: self.run(*job), jobs)))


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
.save {' '.join(saves)}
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


def measure(corner, simulator, runs, fastest=None):
    """runs: name -> (points, settles); returns name -> frequencies (Hz). fastest gives each run's highest
    frequency where it is known, so that the time step follows it."""
    jobs, shapes = [], {}
    for name, (points, settles) in runs.items():
        steps, windows, stop = sweep(points, settles)
        step = 1 / (SEARCH_STEPS * (fastest or {}).get(name, FASTEST))
        jobs.append((name, oscillator_deck(corner, f"Karvel jitter bench, lock search {name}", steps, stop, step,
                                           ["v(out_p)", "v(out_n)"], f"{name}.dat"), "search"))
        shapes[name] = windows
    simulator.map(jobs)
    found = {}
    for name, windows in shapes.items():
        waveform = table(corner.folder / f"{name}.dat")
        found[name] = window_frequencies(waveform["time"], differential(waveform), 0.0, windows)
    return found


def lock_points(corner, simulator, forced):
    """Band, trim, control and local gain g at each lock point, by the sequencer's search at mid-control
    and a parabola through three controls, and the frequencies at window P's forced controls, which forced() gives."""
    middle = corner.middle
    bands = [(band, TRIM_MIDDLE, middle) for band in range(BANDS)]
    found = measure(corner, simulator, {"search_bands": (bands, [SETTLE_FIRST] + [SETTLE_BAND] * (BANDS - 1))})["search_bands"]
    at_middle = dict(zip(range(BANDS), found))

    chosen = {ratio: search(lambda band, trim: at_middle[band], ratio * REFERENCE)[0] for ratio in RATIOS}
    runs = {f"search_trims_n{ratio}": ([(chosen[ratio], trim, middle) for trim in range(TRIMS)], [SETTLE_FIRST] + [SETTLE_TRIM] * (TRIMS - 1))
            for ratio in RATIOS}
    fastest = {f"search_{kind}_n{ratio}": REACH * at_middle[chosen[ratio]] for ratio in RATIOS for kind in ("trims", "gain")}
    found = measure(corner, simulator, runs, fastest)
    picks = {}
    for ratio in RATIOS:
        trims = dict(zip(range(TRIMS), found[f"search_trims_n{ratio}"]))

        def frequency(band, trim):
            return trims[trim] if band == chosen[ratio] else at_middle[band]
        picks[ratio] = search(frequency, ratio * REFERENCE)
        if picks[ratio][0] != chosen[ratio]:
            raise MeasurementError(f"N = {ratio}: the band moved from {chosen[ratio]} to {picks[ratio][0]}")

    # The forced controls lie about 0.16 V either side of mid-control, so they are run at the ends with a
    # trim's settling time.
    controls = [round(middle - GAIN_STEP, 4), middle, round(middle + GAIN_STEP, 4)]
    controls_p = forced()
    down, up = round(controls_p["down"], 4), round(controls_p["up"], 4)
    runs = {f"search_gain_n{ratio}": ([(*picks[ratio], control) for control in [down] + controls + [up]],
                                      [SETTLE_FIRST, SETTLE_TRIM, SETTLE_CONTROL, SETTLE_CONTROL, SETTLE_TRIM])
            for ratio in RATIOS}
    found = measure(corner, simulator, runs, fastest)
    points = {}
    for ratio in RATIOS:
        frequencies = found[f"search_gain_n{ratio}"]
        control, gain = lock_point(controls, frequencies[1:4], ratio * REFERENCE)
        if not MARGIN <= control <= corner.vdd - MARGIN:
            raise MeasurementError(f"N = {ratio}: lock at {control:.3f} V, outside the usable control range")
        points[ratio] = {"band": picks[ratio][0], "trim": picks[ratio][1], "control": control, "g": gain,
                         "period": 1 / (ratio * REFERENCE), "forced_down_hz": float(frequencies[0]),
                         "forced_up_hz": float(frequencies[4])}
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
    """Kick j lands at phase (ORDER j mod KICKS) / KICKS, at least KICK_SPACING periods after kick j - 1, so
    that every reading window holds one whole period or more."""
    times, position = [], 0.0
    for index in range(KICKS):
        phase = (ORDER * index % KICKS) / KICKS
        if index:
            position += KICK_SPACING + (phase - position) % 1.0
        else:
            position = phase
        times.append(KICK_START + position * period)
    return times


def buffer_kicks(period, nodes):
    """Kicks on the buffer's nodes in turn, one a period, each a fraction of a cycle later than the last, so
    that every node sees its kicks spread over the cycle. The buffer forgets a kick within a period."""
    share = next(count for count in range(BUFFER_KICKS, 2 * BUFFER_KICKS) if math.gcd(count, len(nodes)) == 1)
    count = BUFFER_KICKS * len(nodes)
    times = [KICK_START + index * (1 + 1 / share) * period for index in range(count)]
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
    """Nets kicked at a lock point: the phase, head and foot nets of the first and the output stage of the
    p half, and the lowest capacitor net behind a closed switch in each. The second stage stands for the
    first shifted by two thirds of a period, the n half for the p half shifted by a half."""
    nets = []
    for stage in (1, 3):
        nets += [net_name("phase", stage, "p"), f"head{stage}_p", f"foot{stage}_p"]
        if enabled_bits(band):
            nets.append(net_name("cap", stage, "p", enabled_bits(band)[0]))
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
    # Every closed capacitor of a stage sits behind a switch scaled with it, so their h are alike. The lowest
    # bit, whose h differs most from its phase net's, stands for the others.
    if kind == "cap":
        bit = enabled_bits(band)[0]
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
xmodulation vdd 0 {modulation} bias_modulation integral buffer enable pump_modulation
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
    """Frequency, output and input noise (per root hertz), and the output's flicker and white PSDs."""
    data = table(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise MeasurementError(f"{path}: no {name}")
    flicker, white = jitter.generator_split(data)
    return data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"], flicker, white


def log_interpolation(frequency, psd):
    frequency = np.asarray(frequency)
    psd = np.asarray(psd)
    if np.any(psd <= 0):
        raise MeasurementError("a control-path PSD is not positive")

    def value(f):
        return np.exp(np.interp(np.log(f), np.log(frequency), np.log(psd)))
    return value


# CALIBRATION

def sequencer_constants(folder=RTL):
    """Window P as the RTL runs it: the pump constant's reset value, the code the pump is forced at, the
    limits of the count difference, and the window and its target at each ratio."""
    text = "\n".join(path.read_text() for path in sorted(folder.glob("*.sv")))

    def constant(name):
        match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if not match:
            raise MeasurementError(f"the RTL holds no constant {name}")
        return int(match.group(1))

    rows = {int(ratio): (int(window), int(target)) for ratio, window, target in re.findall(
        r"5'd(\d+):\s*begin\s*window\s*=\s*8'd(\d+);\s*window_target\s*=\s*11'd(\d+);", text)}
    other = re.search(r"default:\s*begin\s*window\s*=\s*8'd(\d+);\s*window_target\s*=\s*11'd(\d+);", text)
    windows = {}
    for ratio in RATIOS:
        if ratio in rows:
            windows[ratio] = rows[ratio]
        elif other:
            windows[ratio] = (int(other.group(1)), int(other.group(2)))
        else:
            raise MeasurementError(f"the RTL holds no count window for N = {ratio}")
    return {"constant": constant("PUMP_CONSTANT_RESET"), "code": constant("CALIBRATION_PUMP"),
            "limits": (constant("DELTA_MIN"), constant("DELTA_MAX")), "windows": windows}


def code_sources(vdd, code, name="code", width=5):
    return "\n".join(f"v{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(width))


def core_blocks(proportional_out="control", integral_out="integral"):
    """The bias, the three pumps, the buffer and the loop filter as they sit in the core. The PFD's and the
    sequencer's pins are sources named after them."""
    codes = " ".join(f"code{bit}" for bit in range(5))
    return f"""xbias vdd 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias
cready ready 0 2f
xload_oscillator bias_oscillator bias_oscillator vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=8
xproportional vdd 0 up up_b down down_b acquire force_up force_down {codes} bias_proportional {proportional_out} buffer pump_proportional
xintegral vdd 0 up up_b down down_b acquire fire {codes} bias_integral {integral_out} buffer pump_integral
xmodulation vdd 0 low low low low low {' '.join(['low'] * 8)} bias_modulation integral buffer enable pump_modulation
xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer acquire preset loop_filter
cw_buffer buffer 0 10f"""


def pins(vdd, **high):
    names = ["enable", "up", "up_b", "down", "down_b", "acquire", "force_up", "force_down", "fire", "preset"]
    levels = {"enable": 1, "up_b": 1, "down_b": 1} | high
    return "\n".join([f"v{name} {name} 0 {vdd * levels.get(name, 0)}" for name in names] + ["vlow low 0 0"])


def calibration_deck(corner, code):
    """Control with the proportional pump forced up and then down at the calibration code, as in window P:
    C1 is preset first, then held at that voltage with the preset released."""
    vdd = corner.vdd
    return f"""Karvel jitter bench, window P's forced controls
.include {corner.header}
.include {corner.netlist}
vdd vdd 0 {vdd}
{pins(vdd, preset=1)}
{code_sources(vdd, code)}
{core_blocks()}
vhold hold 0 {corner.middle}
rhold hold integral 1e15
.options gmin=1e-15
.control
op
let value = v(integral)
echo "preset_v = $&value"
set held = "$&value"
alter vpreset dc = 0
alter rhold = 1
alter vhold dc = $held
alter vforce_up dc = {vdd}
op
let value = v(control)
echo "forced_up_v = $&value"
alter vforce_up dc = 0
alter vforce_down dc = {vdd}
op
let value = v(control)
echo "forced_down_v = $&value"
.endc
.end
"""


def loop_deck(corner, point, code):
    """The filter's small-signal figures at the lock point in tracking at the calibrated code: the pumps'
    currents at their pins, R1, the buffer's Gm and offset, and C1, C2 and the buffer output's capacitance.
    C1 is held so that the control node sits at the lock point."""
    vdd = corner.vdd
    control = point["control"]
    return f"""Karvel jitter bench, tracking loop at {control:.4f} V and pump code {code}
.include {corner.header}
.include {corner.netlist}
vdd vdd 0 {vdd}
{pins(vdd)}
{code_sources(vdd, code)}
{core_blocks("proportional_out", "integral_out")}
vsense_proportional proportional_out control 0
vsense_integral integral_out integral 0
vintegral integral 0 dc {control:.4f} ac 0
iprobe_control 0 control dc 0 ac 0
iprobe_buffer 0 buffer dc 0 ac 0
.options gmin=1e-15
.control
op
let value = {control:.4f} - v(buffer) + v(integral)
set held = "$&value"
alter vintegral dc = $held
op
let value = v(control)
echo "control_v = $&value"
let value = v(integral)
echo "integral_v = $&value"

* PUMPS
alter vup dc = {vdd}
alter vup_b dc = 0
op
let value = i(vsense_proportional)
echo "proportional_up = $&value"
alter vfire dc = {vdd}
op
let value = i(vsense_integral)
echo "integral_up = $&value"
alter vup dc = 0
alter vup_b dc = {vdd}
alter vdown dc = {vdd}
alter vdown_b dc = 0
op
let value = -i(vsense_integral)
echo "integral_down = $&value"
alter vfire dc = 0
op
let value = -i(vsense_proportional)
echo "proportional_down = $&value"
alter vdown dc = 0
alter vdown_b dc = {vdd}

* R1 AND THE BUFFER
alter iprobe_control dc = 1u
op
let value = v(control) - v(buffer)
set across = "$&value"
alter iprobe_control dc = -1u
op
let value = ($across - v(control) + v(buffer)) / 2u
echo "r1 = $&value"
alter iprobe_control dc = 0
alter iprobe_buffer dc = 10u
op
let value = v(buffer)
set raised = "$&value"
alter iprobe_buffer dc = -10u
op
let value = 20u / ($raised - v(buffer))
echo "gm = $&value"
alter iprobe_buffer dc = 0

* CAPACITANCES
alter @vintegral[acmag] = 1
ac lin 1 1meg 1meg
let value = imag(-i(vintegral)) / (2 * pi * 1e6)
echo "c1 = $&value"
alter @vintegral[acmag] = 0
alter @iprobe_control[acmag] = 1
ac lin 1 1meg 1meg
let value = imag(1 / v(control)) / (2 * pi * 1e6)
echo "c2 = $&value"
alter @iprobe_control[acmag] = 0
alter @iprobe_buffer[acmag] = 1
ac lin 1 100meg 100meg
let value = imag(1 / v(buffer))
echo "buffer_susceptance = $&value"
.endc
.end
"""


def figures_of(text, names, where):
    found = {name: value for name, value in FIGURE.findall(text)}
    result = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{where}: ngspice printed no {name}")
        try:
            result[name] = float(found[name])
        except ValueError:
            raise MeasurementError(f"{where}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(result[name]):
            raise MeasurementError(f"{where}: {name} is {found[name]}")
    return result


def tracking_loop(point, found):
    """The loop in tracking at the lock point, as analysis.Operating, from the loop deck's figures."""
    f = REFERENCE * point["ratio"]
    omega = 2 * math.pi * 1e8
    # The R1 and C2 branch hangs on the buffer's output too, so its susceptance is taken away.
    branch = 1 / complex(found["r1"], -1 / (omega * found["c2"]))
    buffer_capacitance = (found["buffer_susceptance"] - branch.imag) / omega
    for name in ("proportional_up", "proportional_down", "integral_up", "integral_down", "r1", "gm", "c1", "c2"):
        if not found[name] > 0:
            raise MeasurementError(f"loop at N = {point['ratio']}: {name} = {found[name]:.4g}, not positive")
    if abs(found["control_v"] - point["control"]) > 2e-3:
        raise MeasurementError(f"loop at N = {point['ratio']}: control sits at {found['control_v']:.4f} V, "
                               f"not at the lock point {point['control']:.4f} V")
    return analysis.Operating(
        acquire=False, ratio=point["ratio"], reference_period=1 / REFERENCE, control=found["control_v"],
        integral=found["integral_v"], kv=point["g"] * f,
        proportional=0.5 * (found["proportional_up"] + found["proportional_down"]),
        integral_pump=0.5 * (found["integral_up"] + found["integral_down"]) / 16,
        r1=found["r1"], c1=found["c1"], c2=found["c2"], buffer_capacitance=max(buffer_capacitance, 0.0),
        gm=found["gm"])


# KICKED RUNS AT ONE LOCK POINT

def kick_plan(corner, ratio, point, checks, buffer=True):
    """The reference run, the kicked runs of the ring and, with buffer, of the clock buffer at one lock point.
    checks adds a negative kick and two kicks on nodes that the symmetry derives."""
    period = point["period"]
    steps = [(0.0, point["band"], point["trim"], point["control"])]
    step = period / STEPS
    name = f"n{ratio}"
    times = ring_kicks(period)
    buffer_nets = sorted({net for device in corner.buffer for net in (device.drain, device.gate, device.source)
                          if net not in BUFFER_PORTS})
    switching = [net for net in buffer_nets if net in ("set_b", "reset_b", "set", "reset", "clock", "clock_b", "gated_b",
                                                        "gated_mid", "drive1", "drive2")]
    nodes = switching + ["out"]
    plans = [buffer_kicks(period, nodes[index::BUFFER_RUNS]) for index in range(BUFFER_RUNS)] if buffer else []
    ring_stop = times[-1] + (KICK_SPACING + 1) * period
    stops = [max(max(values) for values in plan.values()) + 3 * period for plan in plans]
    stop = max([ring_stop] + stops)

    ring_nets = sorted({net for device in corner.ring for net in (device.drain, device.gate, device.source)
                        if net not in PORTS})
    kick_saves = ["v(out_p)", "v(out_n)", "v(ck_out)"]
    saves = kick_saves + ["v(starve_p)", "v(starve_n)"]
    if buffer:
        saves += [f"v(xring.{net})" for net in ring_nets] + [f"v(xclock.{net})" for net in buffer_nets]
    title = f"Karvel jitter bench, N = {ratio}"
    jobs = [(f"{name}_reference", oscillator_deck(corner, f"{title}, reference", steps, stop, step, saves,
                                                  f"{name}_reference.dat"))]
    kicks = [(net, KICK_CHARGE) for net in kicked_nets(point["band"])] if buffer else [("phase1_p", KICK_CHARGE)]
    checked = {"phase2_p": KICK_CHARGE, "phase1_n": KICK_CHARGE} if checks else {}
    if checks:
        kicks += [("phase1_p", -KICK_CHARGE)] + list(checked.items())
    labels = {}
    for net, charge in kicks:
        label = f"{name}_kick_{net}" + ("_negative" if charge < 0 else "")
        labels[label] = (net, charge)
        extra = kick_source("ikick", top_net("xring", PORTS, RING_MAP, net), times, charge)
        jobs.append((label, oscillator_deck(corner, f"{title}, kicks on {net}", steps, ring_stop, step, kick_saves,
                                            f"{label}.dat", extra)))
    for index, (plan, end) in enumerate(zip(plans, stops)):
        label = f"{name}_kick_buffer{index}"
        extra = "\n".join(kick_source(f"ikick_{net}", "ck_out" if net == "out" else f"xclock.{net}", values,
                                      KICK_CHARGE) for net, values in plan.items())
        jobs.append((label, oscillator_deck(corner, f"{title}, kicks on the clock buffer ({index + 1})", steps, end,
                                            step, kick_saves, f"{label}.dat", extra)))
    return {"ratio": ratio, "name": name, "point": point, "times": times, "labels": labels, "checked": checked,
            "plans": plans, "jobs": jobs}


def mismatch(first, second):
    return float(np.sqrt(np.mean((first - second) ** 2)) / np.sqrt(np.mean(second ** 2)))


def read_kicks(corner, plan, report):
    """Impulse sensitivities of the kicked nets and the buffer's nodes, the measured period, and the
    voltages of every net at the cycle's bias points."""
    ratio, name, band = plan["ratio"], plan["name"], plan["point"]["band"]
    mhz = ratio * 50
    reference = table(corner.folder / f"{name}_reference.dat")
    rising = crossings(reference["time"], differential(reference), 0.0)
    span = rising[(rising > KICK_START) & (rising < plan["times"][-1])]
    if span.size < 2:
        raise MeasurementError(f"N = {ratio}: the reference run has no two rising edges among the kicks")
    period = float(np.mean(np.diff(span)))
    report(f"f_{mhz}_mhz", 1e-6 / period, "ring frequency at the lock point, reference run")

    measured, spreads = {}, {}
    for label, (net, charge) in plan["labels"].items():
        kicked = table(corner.folder / f"{label}.dat")
        h, spreads[label] = jitter.ring_sensitivity(
            (reference["time"], differential(reference)), (kicked["time"], differential(kicked)), plan["times"],
            KICK_DURATION, charge, period, KICK_SETTLE, PHASES)
        key = f"{net}_negative" if charge < 0 else f"{net}_check" if net in plan["checked"] else net
        measured[key] = h
    report(f"kick_unsettled_{mhz}_ps", max(spreads.values()) * 1e12,
           "largest spread of the output offsets inside a reading window")
    kicked_h = {key: value for key, value in measured.items() if not key.endswith(("_check", "_negative"))}
    if plan["checked"]:
        report(f"linearity_{mhz}_pct", 100 * mismatch(measured["phase1_p_negative"], measured["phase1_p"]),
               "h of phase1_p from a negative kick against a positive one, rms difference")
        for net in plan["checked"]:
            report(f"symmetry_{net}_{mhz}_pct", 100 * mismatch(measured[f"{net}_check"], derived(net, kicked_h, band)),
                   f"h of {net} kicked against its stand-in")

    buffer_h = {}
    for index, nodes in enumerate(plan["plans"]):
        run = table(corner.folder / f"{name}_kick_buffer{index}.dat")
        for net, values in nodes.items():
            buffer_h[net] = jitter.buffer_sensitivity(
                (reference["time"], differential(reference), reference["v(ck_out)"]),
                (run["time"], differential(run), run["v(ck_out)"]),
                values, KICK_DURATION, KICK_CHARGE, period, corner.vdd / 2, PHASES)

    edge = span[0] - period
    if edge < WARM_UP:
        raise MeasurementError("no whole period before the first kick")
    voltages = []
    for phase in range(PHASES):
        moment = edge + phase * period / PHASES
        values = {column[2:-1]: float(np.interp(moment, reference["time"], samples))
                  for column, samples in reference.items() if column.startswith("v(")}
        values["vdd"] = corner.vdd
        values["load_supply"] = corner.vdd
        for bit in range(4):
            values[f"band{bit}"] = corner.vdd * ((band >> bit) & 1)
        voltages.append(values)
    return {"h": kicked_h, "buffer_h": buffer_h, "period": period, "voltages": voltages}


# DEVICE NOISE AND THE RING'S OWN RATES

def device_groups(corner, band, kicked):
    # The band inverters' outputs are static and not kicked, so their h is taken as zero.
    def ring_h(net):
        if (net in PORTS and net not in ("out_p", "out_n")) or STATIC.match(net):
            return np.zeros(PHASES)
        return derived(net, kicked["h"], band)

    def buffer_h(net):
        return kicked["buffer_h"].get(net, np.zeros(PHASES))

    def useful(device, h_of):
        return np.any(h_of(device.drain) != h_of(device.source))

    ring_devices = [device for device in corner.ring if useful(device, ring_h)]
    buffer_devices = [device for device in corner.buffer if useful(device, buffer_h)]
    groups = {"r": ("xring", PORTS, RING_MAP, ring_devices), "b": ("xclock", BUFFER_PORTS, BUFFER_MAP, buffer_devices)}
    return groups, ring_h, buffer_h


def copies_of(groups):
    return [(f"x{phase}_{key}_{device.name[1:]}", device.inner)
            for phase in range(PHASES) for key, (_, _, _, parts) in groups.items() for device in parts]


def ring_rates(corner, name, groups, ring_h, buffer_h, log, period):
    """The ring's white and flicker rates c and k, the clock buffer's rms edge noise, and the ring's
    fractional-frequency gains from its starve nodes."""
    copies = copies_of(groups)
    probes = printed(log, [f"@m.{copy}.{inner}[gm]" for copy, inner in copies]
                     + [f"vs{copy[1:]}#branch" for copy, _ in copies])
    white, flicker = device_noise(corner.folder / f"{name}_devices.dat", copies)

    def over_cycle(key, device, values):
        return np.array([values[f"x{phase}_{key}_{device.name[1:]}"] for phase in range(PHASES)])

    def sign(key, device):
        return np.array([1.0 if probes[f"vs{phase}_{key}_{device.name[1:]}#branch"] >= 0 else -1.0
                         for phase in range(PHASES)])

    ring_devices, buffer_devices = groups["r"][3], groups["b"][3]
    c_ring, k_ring = 0.0, 0.0
    for device in ring_devices:
        a, b = ring_h(device.drain), ring_h(device.source)
        direction = sign("r", device)
        c_ring += jitter.white_rate(a, b, over_cycle("r", device, white))
        k_ring += jitter.flicker_rate(a * direction, b * direction, over_cycle("r", device, flicker))
    buffer_rate = sum(jitter.white_rate(buffer_h(device.drain), buffer_h(device.source),
                                        over_cycle("b", device, white)) for device in buffer_devices)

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
    return c_ring, k_ring, math.sqrt(buffer_rate * period), weights


# BUDGET AT ONE LOCK POINT

LOOP_FIGURES = ["control_v", "integral_v", "proportional_up", "proportional_down", "integral_up", "integral_down",
                "r1", "gm", "c1", "c2", "buffer_susceptance"]


def budget(corner, ratio, point, rates, period, loop):
    """Figures of every source at one lock point, the noise shaped by the calibrated tracking loop."""
    name = f"n{ratio}"
    c_ring, k_ring, edge, _ = rates
    frequency, output, _, flicker, white = spectrum(corner.folder / f"{name}_filter.dat")
    filter_source = jitter.Source("filter", control_flicker=log_interpolation(frequency, flicker),
                                  control_white=log_interpolation(frequency, white), gain=point["g"])
    frequency, output, given, flicker, white = spectrum(corner.folder / f"{name}_vtoi.dat")
    # v_to_i's output noise is referred to its input through the low-frequency gain, because its own
    # noise enters after the starve nodes' pole, where the input-referred PSD would rise without bound.
    gain_low = float(output[0] / given[0])
    vtoi_source = jitter.Source("v_to_i", control_flicker=log_interpolation(frequency, flicker / gain_low ** 2),
                                control_white=log_interpolation(frequency, white / gain_low ** 2), gain=point["g"])
    sources = [jitter.Source("ring", c=c_ring, k=k_ring), filter_source, vtoi_source,
               jitter.Source("clock_buffer", edge=edge)]
    f = np.geomspace(GRID[0], GRID[1], int(GRID[2] * math.log10(GRID[1] / GRID[0])) + 1)
    shaping = jitter.loop_shaping(f, None, loop)
    result = jitter.figures(sources, f, period, shaping)
    sx = {source.name: jitter.time_psd(source, f) * shaping for source in sources if source.spectral()}
    return {"figures": result, "f": f, "sx": sx, "gain_low": gain_low, "sources": [source.name for source in sources]}


def print_point(ratio, point, loop, outcome, c_ring, k_ring, report):
    mhz = ratio * 50
    result = outcome["figures"]
    whole = result["total"]["total"]
    bandwidth, margin = analysis.crossover(loop)
    print(f"# N = {ratio}: window P counts a difference of {point['delta']} at code {point['forced_code']}, so the "
          f"pump code is {point['pump_code']}; tracking {bandwidth / 1e3:.2f} kHz, {margin:.1f} deg")
    report(f"pump_code_{mhz}", point["pump_code"], "pump code that window P's counts give at this corner")
    report(f"track_bw_{mhz}_khz", bandwidth / 1e3, "tracking loop at that code, from this bench's own decks")
    report(f"phase_margin_{mhz}_deg", margin)
    report(f"g_{mhz}_per_v", point["g"], "local gain (df/dV)/f from the lock search")
    report(f"g_starve_{mhz}_per_v", outcome["gain_low"], "the same from the kicks, device gm and v_to_i's DC gain")
    report(f"ring_c_{mhz}_s", c_ring)
    report(f"ring_k_{mhz}", k_ring)

    print(f"# rms figures in lock at {mhz} MHz: jitter accumulated over n periods is taken against the average "
          f"period of the {jitter.WINDOW} periods centred on them, and the time error against an ideal clock")
    report(f"period_rms_{mhz}_ps", whole["period"] * 1e12)
    report(f"cycle_to_cycle_{mhz}_ps", whole["cycle_to_cycle"] * 1e12)
    for count in jitter.ACCUMULATED:
        report(f"accumulated_{count}_{mhz}_ps", whole[f"accumulated_{count}"] * 1e12)
    report(f"time_error_{mhz}_ps", whole["time_error"] * 1e12)
    control = math.hypot(result["filter"]["total"]["period"], result["v_to_i"]["total"]["period"])
    report(f"control_{mhz}_ps", control * 1e12, "period jitter of the control path: filter, bias and v_to_i")

    variance = whole["period"] ** 2
    for source in outcome["sources"]:
        parts = result[source]
        report(f"{source}_{mhz}_ps", parts["total"]["period"] * 1e12)
        report(f"{source}_share_{mhz}_pct", 100 * parts["total"]["period"] ** 2 / variance)
        for part in jitter.PARTS:
            report(f"{source}_{part}_{mhz}_ps", parts[part]["period"] * 1e12)
            report(f"{source}_{part}_share_{mhz}_pct", 100 * parts[part]["period"] ** 2 / variance)


# MAIN

def calibrate(point, constants, ratio):
    window, target = constants["windows"][ratio]
    code, delta = jitter.window_p_code(point["forced_up_hz"], point["forced_down_hz"], window, target,
                                       constants["constant"], 1 / REFERENCE, constants["limits"])
    point.update(ratio=ratio, pump_code=code, delta=delta, forced_code=constants["code"])


def main(checks_only=False):
    corner = Corner()
    simulator = Simulator(corner.folder)

    def report(name, value, about=""):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        if about:
            print(f"# {about}")
        print(f"{name} = {value:.6g}")

    try:
        constants = sequencer_constants()
        calibration = simulator.pool.submit(simulator.run, "calibration",
                                            calibration_deck(corner, constants["code"]), "calibration")

        def forced():
            found = figures_of(calibration.result(), ["preset_v", "forced_up_v", "forced_down_v"], "calibration")
            report("preset_v", found["preset_v"], "C1 preset, and the control with the proportional pump forced up "
                   f"and down at code {constants['code']}, as in window P")
            report("forced_up_v", found["forced_up_v"])
            report("forced_down_v", found["forced_down_v"])
            return {"up": found["forced_up_v"], "down": found["forced_down_v"]}

        points = lock_points(corner, simulator, forced)
        for ratio, point in points.items():
            calibrate(point, constants, ratio)
            print(f"# N = {ratio}: band {point['band']}, trim {point['trim']}, control {point['control']:.4f} V, "
                  f"pump code {point['pump_code']}")

        checks = checks_only or corner.name in CHECK_CORNERS
        plans = {ratio: kick_plan(corner, ratio, points[ratio], checks, buffer=not checks_only) for ratio in RATIOS}
        jobs = [(name, deck, "kicks") for plan in plans.values() for name, deck in plan["jobs"]]
        if not checks_only:
            jobs += [(f"n{ratio}_loop", loop_deck(corner, point, point["pump_code"]), "loop")
                     for ratio, point in points.items()]
        logs = simulator.map(jobs)
        kicked = {ratio: read_kicks(corner, plan, report) for ratio, plan in plans.items()}
        if checks_only:
            return finish(simulator, report)

        loops = {ratio: tracking_loop(point, figures_of(logs[f"n{ratio}_loop"], LOOP_FIGURES, f"loop at N = {ratio}"))
                 for ratio, point in points.items()}

        # DEVICE NOISE AND THE FILTER
        jobs, groups = [], {}
        for ratio, point in points.items():
            groups[ratio] = device_groups(corner, point["band"], kicked[ratio])
            jobs.append((f"n{ratio}_devices", noise_deck(corner, f"Karvel jitter bench, device noise at the bias "
                                                         f"points, N = {ratio}", groups[ratio][0],
                                                         kicked[ratio]["voltages"], f"n{ratio}_devices.dat"), "devices"))
            jobs.append((f"n{ratio}_filter", control_deck(corner, f"Karvel jitter bench, filter noise at N = {ratio}",
                                                          point, "v(control) vhold",
                                                          filter_body(corner, point, point["pump_code"]),
                                                          f"n{ratio}_filter.dat"), "control"))
        logs = simulator.map(jobs)
        rates = {ratio: ring_rates(corner, f"n{ratio}", *groups[ratio], logs[f"n{ratio}_devices"],
                                   kicked[ratio]["period"]) for ratio in RATIOS}

        # V_TO_I
        jobs = [(f"n{ratio}_vtoi", control_deck(corner, f"Karvel jitter bench, v_to_i noise at N = {ratio}", point,
                                                "v(probe) vcontrol", oscillator_body(point, rates[ratio][3]),
                                                f"n{ratio}_vtoi.dat"), "control")
                for ratio, point in points.items()]
        simulator.map(jobs)
        outcomes = {ratio: budget(corner, ratio, points[ratio], rates[ratio], kicked[ratio]["period"], loops[ratio])
                    for ratio in RATIOS}
    finally:
        simulator.pool.shutdown(wait=True, cancel_futures=True)

    sigma = {}
    for ratio, outcome in outcomes.items():
        print_point(ratio, points[ratio], loops[ratio], outcome, rates[ratio][0], rates[ratio][1], report)
        report(f"clock_buffer_edge_{ratio * 50}_ps", rates[ratio][2] * 1e12)
        sigma[ratio * 50] = outcome["figures"]["total"]["total"]["period"]
    worst, value = jitter.worst(sigma)
    report("period_rms_ps", value * 1e12, f"worst at {worst} MHz")

    np.savez(corner.folder / "phase_noise.npz", corner=corner.name, **{
        f"n{ratio}_{key}": value for ratio, outcome in outcomes.items()
        for key, value in [("f", outcome["f"]), ("frequency", 1 / kicked[ratio]["period"]),
                           ("total_ps", outcome["figures"]["total"]["total"]["period"] * 1e12),
                           ("buffer_ps", outcome["figures"]["clock_buffer"]["total"]["period"] * 1e12)]
        + [(f"sx_{name}", sx) for name, sx in outcome["sx"].items()]})
    finish(simulator, report)


def finish(simulator, report):
    for stage, seconds in sorted(simulator.cpu.items()):
        report(f"cpu_{stage}_minutes", seconds / 60)
    own = resource.getrusage(resource.RUSAGE_SELF)
    report("cpu_minutes", (sum(simulator.cpu.values()) + own.ru_utime + own.ru_stime) / 60,
           "ngspice and this script together")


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
    if sys.argv[1:] not in ([], ["checks"]):
        sys.exit("usage: jitter.py [checks] | jitter.py plot RUNDIR IMAGE.png [--title TEXT]")
    try:
        main(checks_only=sys.argv[1:] == ["checks"])
    except (MeasurementError, SimulationError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"jitter: {problem}")
