#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from karvel.edges import MeasurementError, crossings  # noqa: E402
from karvel.ring import transition_times, window_frequencies  # noqa: E402
from slots import slot  # noqa: E402

RATIOS = range(8, 17)
GROUPS = ((8, 11, 14), (9, 12, 15), (10, 13, 16))   # one deck each, so the long ratios run side by side
TOP_BAND = 15
TOP_TRIM = 7
OVERDRIVE = 1.1          # drive above the ring's highest frequency
SOURCE = 500             # ring output stage, ohm
WARM_UP = 21e-9          # bias and v_to_i from their DC point, as the ring bench waits at its first point
WINDOW = 15e-9
GATE_OPEN = 3.5          # input periods to the count gate's opening, midway between rising input edges
GATED = 60               # input edges inside the count gate
PROCESSES = 4
# A measure that finds no edge leaves its -1, and the ratio is counted wrong rather than the run voided.
FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b(?!:\s+measure)|simulation\(s\) aborted|timestep too small")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run failed or left no figure."""


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with slot():
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


# TOP FREQUENCY

def top_deck(header, netlist, vdd):
    """The ring at its top band and trim with the control at vdd, driven by bias and v_to_i and loaded by the
    whole divider counting at N = 16 and the clock buffer into the pad-driver input."""
    bits = [f"vband{bit} band{bit} 0 {vdd * ((TOP_BAND >> bit) & 1)}" for bit in range(4)]
    bits += [f"vtrim{bit} trim{bit} 0 {vdd * ((TOP_TRIM >> bit) & 1)}" for bit in range(3)]
    stop = WARM_UP + WINDOW + 0.5e-9
    return f"""Karvel divider bench, the ring's highest frequency
.include {header}
.include {netlist}

* SUPPLIES
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
vload load_supply 0 {vdd}
venable enable_drive 0 {vdd}
renable enable_drive enable 1k

* TOP BAND AND TRIM, CONTROL AT THE RAIL
{chr(10).join(bits)}
vcontrol control_drive 0 {vdd}
rcontrol control_drive control 1k

* OSCILLATOR
xbias bias_supply 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias
xload_proportional bias_proportional bias_proportional bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_integral bias_integral bias_integral bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_modulation bias_modulation bias_modulation bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xload_buffer bias_buffer bias_buffer bias_supply bias_supply sky130_fd_pr__pfet_01v8 W=2 L=1
xvtoi vdd 0 control enable bias_oscillator trim0 trim1 trim2 band0 band1 band2 band3 starve_p starve_n v_to_i
xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring

* NEXT STAGES
xdivider load_supply 0 out_p out_n 0 0 0 0 load_supply 0 feedback 0 count0 count1 count2 count3 count4 count5 divider
xclock load_supply 0 out_p out_n load_supply ck_out clock_buffer
xpad_n pad_out ck_out 0 0 sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4
xpad_p pad_out ck_out load_supply load_supply sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8
cpad pad_out 0 20f
cw_out_p out_p 0 3f
cw_out_n out_n 0 3f
cw_feedback feedback 0 5f

* The ring starts from held outputs, and the nodesets keep the bias and v_to_i off their off states.
.ic v(out_p)=0 v(out_n)={vdd}
.nodeset v(xbias.nbias)=0.77 v(xbias.pbias)={vdd - 0.9} v(xvtoi.falling_mirror)={vdd - 0.7} v(xvtoi.falling_gate)=0.6 v(xvtoi.falling_source)=0.6
.options method=trap bypass=0 klu
.save v(out_p) v(out_n)
.tran 5p {stop:.6e} 0 10p
.control
run
wrdata top.dat v(out_p) v(out_n)
.endc
.end
"""


@dataclass
class Clock:
    """The ring's outputs at the top of its range: levels, 10-90% edges of each output, and where in the
    period out_p falls and out_n falls and rises, counted from out_p's rising crossing."""
    frequency: float
    low: float
    high: float
    p_rise: float
    p_fall: float
    n_rise: float
    n_fall: float
    p_duty: float
    n_fall_phase: float
    n_rise_phase: float


def phase(events, reference, period):
    """Mean delay of each event after the reference crossing before it, as a share of the period."""
    later = [event - reference[reference <= event][-1] for event in events if np.any(reference <= event)]
    if not later:
        raise MeasurementError("no crossing follows a reference crossing")
    return float(np.median(later)) / period


def top(folder, header, netlist, vdd):
    run(folder, "top", top_deck(header, netlist, vdd))
    data = np.loadtxt(folder / "top.dat")
    time, out_p, out_n = data[:, 0], data[:, 1], data[:, 3]
    window = (time >= WARM_UP) & (time <= WARM_UP + WINDOW)
    frequency = window_frequencies(time, out_p, vdd / 2, [(WARM_UP, WARM_UP + WINDOW)])[0]
    time, out_p, out_n = time[window], out_p[window], out_n[window]
    low, high = min(out_p.min(), out_n.min()), max(out_p.max(), out_n.max())
    edges = [float(np.median(transition_times(time, wave, low, high, rising))) for wave in (out_p, out_n) for rising in (True, False)]
    middle = (low + high) / 2
    reference = crossings(time, out_p, middle)
    period = 1 / frequency
    return Clock(frequency, low, high, *edges,
                 phase(crossings(time, out_p, middle, rising=False), reference, period),
                 phase(crossings(time, out_n, middle, rising=False), reference, period),
                 phase(crossings(time, out_n, middle), reference, period))


# DIVIDER

def divider_deck(header, netlist, vdd, ratios, clock):
    """The divider at every ratio in ratios, with the count prescaler at N = 16, driven through the ring's
    output resistance by two sources that copy the levels, edges, duty and skew of the ring's outputs at
    the top of its range at 1.1 times its frequency. The edges keep their own length."""
    period = 1 / (OVERDRIVE * clock.frequency)
    p_up, p_down, n_up, n_down = (edge / 0.8 for edge in (clock.p_rise, clock.p_fall, clock.n_rise, clock.n_fall))
    n_fall = clock.n_fall_phase - (clock.n_fall_phase > 0.5)          # out_n falls near out_p's rise
    n_rise = clock.n_rise_phase
    p_width = clock.p_duty * period - (p_up + p_down) / 2
    n_width = (n_rise - n_fall) * period - (n_down + n_up) / 2
    if min(p_width, n_width) <= 0:
        raise MeasurementError(f"the ring's edges leave no flat top at {1e-6 / period:.0f} MHz")
    start = max(p_up, n_down) / 2 + abs(n_fall) * period + 10e-12    # first rising crossing of in_p
    sources = [f"vp source_p 0 pulse({clock.low:.4f} {clock.high:.4f} {start - p_up / 2:.5e} {p_up:.4e} {p_down:.4e} {p_width:.4e} {period:.6e})",
               f"vn source_n 0 pulse({clock.high:.4f} {clock.low:.4f} {start + n_fall * period - n_down / 2:.5e} {n_down:.4e} {n_up:.4e} "
               f"{n_width:.4e} {period:.6e})"]
    release = start + (4 + (1 + clock.p_duty) / 2) * period - 50e-12
    gate_open = start + GATE_OPEN * period - 50e-12
    gate_close = gate_open + GATED * period
    read_before = start + (GATE_OPEN - 1) * period
    read_after = gate_close + 3 * period + 1e-9
    step, largest = period / 100, period / 50
    swing = clock.high - clock.low
    rows = []
    for ratio in ratios:
        first = 16 if ratio == 16 else 8
        fourth = first + 3 * ratio
        stop = release + (fourth + 3) * period + 2e-9
        if ratio == 16:
            stop = max(stop, read_after + 6 * period + 1.5e-9)
        rows.append((ratio, first, fourth, stop))
    read_held = max(stop for ratio, _, _, stop in rows if ratio == 16) - 1e-9 if 16 in ratios else 0
    sweep = []
    for ratio, first, fourth, stop in rows:
        bits = "\n".join(f"  alter vratio{bit} dc = {vdd * ((ratio >> bit) & 1)}" for bit in range(5))
        gate = (f"  alter @vcount[pwl] = [ 0 0 {gate_open:.5e} 0 {gate_open + 100e-12:.5e} {vdd} "
                f"{gate_close:.5e} {vdd} {gate_close + 100e-12:.5e} 0 ]") if ratio == 16 else "  alter @vcount[pwl] = [ 0 0 1e-6 0 ]"
        sweep.append(f"""
* N = {ratio}
{bits}
{gate}
  tran {step:.4e} {stop:.5e} 0 {largest:.4e}
  let t_reset = -1
  let t_release = -1
  let t_first = -1
  let t_second = -1
  let t_fourth = -1
  let t_in_first = -1
  let t_in_fourth = -1
  let supply = 0
  meas tran t_reset when v(reset)={vdd / 2} fall=1
  meas tran t_release when v(in_p)={vdd / 2} fall=1 from=$&t_reset
  meas tran t_first when v(feedback)={vdd / 2} rise=1
  meas tran t_second when v(feedback)={vdd / 2} rise=2
  meas tran t_fourth when v(feedback)={vdd / 2} rise=4
  meas tran t_in_first when v(in_p)={vdd / 2} rise={first} from=$&t_release
  meas tran t_in_fourth when v(in_p)={vdd / 2} rise={fourth} from=$&t_release
  meas tran supply avg i(vdd_divider) from=$&t_second to=$&t_fourth
  echo "t_reset_n{ratio} = $&t_reset"
  echo "t_release_n{ratio} = $&t_release"
  echo "t_first_n{ratio} = $&t_first"
  echo "t_second_n{ratio} = $&t_second"
  echo "t_fourth_n{ratio} = $&t_fourth"
  echo "t_in_first_n{ratio} = $&t_in_first"
  echo "t_in_fourth_n{ratio} = $&t_in_fourth"
  echo "supply_n{ratio} = $&supply"
""")
        if ratio == ratios[0]:
            sweep.append(f"""  let input_rise = -1
  let input_fall = -1
  meas tran input_rise trig v(in_p) val={clock.low + 0.1 * swing:.4f} rise=10 targ v(in_p) val={clock.low + 0.9 * swing:.4f} rise=10
  meas tran input_fall trig v(in_p) val={clock.low + 0.9 * swing:.4f} fall=10 targ v(in_p) val={clock.low + 0.1 * swing:.4f} fall=10
  echo "input_rise = $&input_rise"
  echo "input_fall = $&input_fall"
""")
        if ratio == 16:
            reads = "\n".join(f"  meas tran count{bit}_{when} find v(count{bit}) at={at:.5e}\n  echo \"count{bit}_{when} = $&count{bit}_{when}\""
                              for bit in range(6) for when, at in (("before", read_before), ("after", read_after), ("held", read_held)))
            sweep.append(reads + "\n")
    return f"""Karvel divider bench, N = {', '.join(map(str, ratios))} at {1e-6 / period:.1f} MHz
.include {header}
.include {netlist}
.options method=trap bypass=0 klu

* SUPPLIES
* The divider has its own supply so that its power excludes the loads.
vdd vdd 0 {vdd}
vdd_divider vdd_divider 0 {vdd}

* RING-LIKE CLOCK
* 5 fF stands for the ring's output stage and 3 fF for the wire.
{chr(10).join(sources)}
rp source_p in_p {SOURCE}
rn source_n in_n {SOURCE}
cp in_p 0 5f
cn in_n 0 5f
cw_p in_p 0 3f
cw_n in_n 0 3f

* CLOCK BUFFER ON THE SAME RING OUTPUTS, GATED AS IN ACQUISITION
xclock vdd 0 in_p in_n 0 ck_out clock_buffer
cpad ck_out 0 100f

* CONTROLS
* Logic outputs through 1 kohm. Reset falls between input edges.
vratio0 ratio0 0 0
vratio1 ratio1 0 0
vratio2 ratio2 0 0
vratio3 ratio3 0 {vdd}
vratio4 ratio4 0 0
vreset reset_source 0 pwl(0 {vdd} {release:.5e} {vdd} {release + 100e-12:.5e} 0)
rreset reset_source reset 1k
vcount count_source 0 pwl(0 0 1e-6 0)
rcount count_source count_enable 1k

xdivider vdd_divider 0 in_p in_n ratio0 ratio1 ratio2 ratio3 ratio4 reset feedback
+ count_enable count0 count1 count2 count3 count4 count5 divider

* FEEDBACK INTO THE PFD
xpfd vdd 0 0 feedback 0 up up_b down down_b pfd
cw_feedback feedback 0 5f

* ONE STANDARD-CELL FLOP INPUT ON EACH COUNT BIT
.subckt flop_input in vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
xload0 count0 vdd flop_input
xload1 count1 vdd flop_input
xload2 count2 vdd flop_input
xload3 count3 vdd flop_input
xload4 count4 vdd flop_input
xload5 count5 vdd flop_input

.save v(in_p) v(reset) v(feedback) i(vdd_divider) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
.control
{''.join(sweep)}.endc
.end
"""


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} reads {value!r}, not a number") from None
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"divider: {missing} is not set; run it as a signoff command bench")

    # RING AT THE TOP OF ITS RANGE
    clock = top(folder, header, netlist, vdd)
    drive = OVERDRIVE * clock.frequency
    period = 1 / drive
    print(f"top_mhz = {clock.frequency / 1e6:.2f}")
    print(f"drive_mhz = {drive / 1e6:.2f}")
    print(f"top_low_v = {clock.low:.4f}")
    print(f"top_high_v = {clock.high:.4f}")
    for name in ("p_rise", "p_fall", "n_rise", "n_fall"):
        print(f"top_{name}_ps = {getattr(clock, name) * 1e12:.1f}")
    print(f"top_duty_pct = {100 * clock.p_duty:.2f}")
    print(f"top_skew_ps = {(clock.n_fall_phase - (clock.n_fall_phase > 0.5)) / clock.frequency * 1e12:.1f}")

    # EVERY RATIO AT 1.1 TIMES THAT
    jobs = [(f"divider_{index}", divider_deck(header, netlist, vdd, group, clock)) for index, group in enumerate(GROUPS)]
    with ThreadPoolExecutor(PROCESSES) as pool:
        logs = list(pool.map(lambda job: run(folder, *job), jobs))
    found = {}
    for log in logs:
        found |= figures(log)
    for name in ("input_rise", "input_fall"):
        if found.get(name, -1) <= 0:
            raise SimulationError(f"the divider's input never swung from 10 to 90% of the ring's levels ({name})")
        print(f"{name}_ps = {found[name] * 1e12:.1f}")

    wrong_ratios, top_wrong, delays, releases = 0, 0, [], []
    for ratio in RATIOS:
        names = ["t_reset", "t_release", "t_first", "t_second", "t_fourth", "t_in_first", "t_in_fourth"]
        times = {name: found.get(f"{name}_n{ratio}", -1.0) for name in names}
        if min(times.values()) <= 0:
            print(f"divider: N = {ratio}: a feedback or input edge was not found", file=sys.stderr)
            wrong_ratios += 1
            top_wrong += 1
            continue
        measured = (times["t_fourth"] - times["t_second"]) / 2 * drive
        delay = times["t_fourth"] - times["t_in_fourth"]
        delay_first = times["t_first"] - times["t_in_first"]
        release = times["t_first"] - times["t_reset"]
        power = -found[f"supply_n{ratio}"] * vdd
        print(f"ratio_n{ratio} = {measured:.5f}")
        print(f"feedback_delay_n{ratio}_ps = {delay * 1e12:.1f}")
        print(f"first_delay_n{ratio}_ps = {delay_first * 1e12:.1f}")
        print(f"release_delay_n{ratio}_ns = {release * 1e9:.3f}")
        print(f"release_cycles_n{ratio} = {(times['t_first'] - times['t_release']) * drive:.3f}")
        print(f"power_n{ratio}_mw = {power * 1e3:.4f}")
        # The ratio is allowed 0.01 because the prescaler's own switching moves the delay by a few ps. The
        # first edge must come from the expected input edge, within 20 ps of the steady delay.
        exact = abs(measured - ratio) < 0.01
        top_wrong += not exact
        wrong_ratios += not (exact and 0 < delay < period and abs(delay_first - delay) < 20e-12)
        delays.append(delay)
        releases.append(release)

    # PRESCALER
    def word(when):
        bits = [found.get(f"count{bit}_{when}") for bit in range(6)]
        if None in bits:
            raise SimulationError(f"the count bits {when} the gate were not read")
        return sum((value > vdd / 2) << bit for bit, value in enumerate(bits))

    before, after, held = word("before"), word("after"), word("held")
    counted = (after - before) % 64
    print(f"count_before = {before}")
    print(f"count_after = {after}")
    print(f"count_counted = {counted}")
    print(f"count_errors = {abs(counted - GATED) + abs(held - after)}")

    print(f"top_wrong_ratios = {top_wrong}")
    print(f"wrong_ratios = {wrong_ratios}")
    if delays:
        print(f"feedback_delay_max_ps = {max(delays) * 1e12:.1f}")
        print(f"feedback_delay_min_ps = {min(delays) * 1e12:.1f}")
        print(f"release_delay_max_ns = {max(releases) * 1e9:.3f}")
        print(f"release_delay_min_ns = {min(releases) * 1e9:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, OSError) as problem:
        sys.exit(f"divider: {problem}")
