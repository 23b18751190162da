# Karvel

Karvel is a spread-spectrum clock generator IP for the CK and strobe launch path of a DDR memory controller on SKY130. It multiplies a 50 MHz reference by N = 8 to 16 (400 to 800 MHz in 50 MHz steps) from a 1.8 V supply, and spreads the output by ±0.25% or ±0.5% about its centre with a 97.66 kHz triangle. The triangle comes from a third charge pump that drives a square-wave current into the grounded integrating capacitor of a dual-path loop filter, so the oscillator is modulated directly and the loop's high-pass leaves the triangle almost untouched.

The loop acquires at about 400 kHz bandwidth and then steps to an 8 to 9 kHz tracking bandwidth, where the proportional pump runs fifty times the integral pump and the 75 pF MIM capacitor acts as 3.75 nF. A unity-gain buffer copies that capacitor's voltage to the resistor path and holds the dump node of every pump. The controller (`rtl/`, SystemVerilog, clocked by the reference) calibrates the loop at start-up: bias with C1 preset, band and trim search with the neighbour band counted, window P for the pump code, window B for the spread codes with a signed slew of the calibration leg, acquisition, lock on a count within ±1 over 64 cycles, and the step to tracking.

```
 ref 50 MHz ──► pfd ──► pump_proportional ──────────────► control ──► v_to_i ──► ring ──► clock_buffer ──► ck_out
                 ▲  └─► pump_integral ──► integral (C1)      ▲   (R1, C2)    (trim)    │  (16 bands)  (gated, 100 fF)
                 │      pump_modulation ──►     │            │                          │
                 │                              └─► filter_buffer ──────────────────────┘
                 └──────────────────────── divider (÷N, N = 8..16) ◄──────────────────────┘
                                           count prescaler (÷64, gated) ──► karvel_control (50 MHz, APB)
```

## Results

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads, simulated in ngspice with the kit's models) or from the model, as its table says. None comes from an extracted layout yet: the ring is drawn next, so rows range_low, range_high and band_overlap and the project row band_hold are met on the schematic only.

The runs are named as follows.

| run | what it is |
|---|---|
| CI | `.ci/run` on a clean clone of commit 2a63a3f (`signoff run signoff/karvel.toml -j 8`), started 2026-12-21 01:58, 76 minutes, SIGNOFF OPEN |

A second `.ci/run` on a clean clone of commit c63907c, which changes only documents, plots, the plot rule and comments after 2a63a3f, ended SIGNOFF OPEN with the same figures to the last digit, in 70 minutes (4198 s: 58.7 for the rows, 10.7 for the faults).

An earlier CI run, on commit 7acb4ee (2026-12-20), gave the same figures to the printed digits, except the frequency step at ff (4.3% there) and the model's spread figures at ff listed under Model and controller; its ring bench hit the 30-minute time-out it then had at tt and ff.

### Rows of the specification

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| range_low (MHz, lowest band at 0.5 V) | at most 398 | 280.8 | 250.4 | 312.8 | schematic, CI |
| range_high (MHz, highest band at vdd - 0.5 V) | at least 804 | 1178.9 | 948.7 | 1522.5 | schematic, CI |
| band_overlap (%) | at least 1 | 12.21 | 4.64 | 22.98 | schematic, CI |
| cold_start (µs, worst of 13 cases) | at most 20 | 17.46 | 17.48 | 17.86 | model, CI |
| relock (µs, worst) | at most 8 | 4.06 | 4.22 | 4.00 | model, CI |
| relock_fast (stretch) | at most 4 | 4.06, missed | 4.22, missed | 4.00, met | model, CI |
| spread_accuracy (%, worst) | at most 10 | 2.91 | 2.87 | 2.14 | model, CI |
| spectral_peak (dB) | at least 15 | 15.94 | 15.76 | 15.64 | model, CI |
| spectral_peak_stretch (stretch) | at least 17 | missed | missed | missed | model, CI |
| tracking_bandwidth (kHz) | 6 to 10 | 8.29 to 9.07 | 8.36 to 9.32 | 8.47 to 9.51 | model, CI |
| acquisition_bandwidth (kHz) | 350 to 650 | 411 to 452 | 403 to 448 | 421 to 479 | model, CI |
| phase_margin (degrees, least) | at least 45 | 61.4 | 60.4 | 58.5 | model, CI |
| lock_typical, lock (ps over the last 20 cycles) | at most 100 | 20.2 | 37.4 | 8.3 | schematic, settling run of the split, CI |
| phase_step_agreement (%) | at most 20 | 6.8 | 7.5 | 6.2 | schematic against the model, CI |
| frequency_step_agreement (%) | at most 20 | 3.3 | 5.3 | 4.2 | schematic against the model, CI |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus around the model, CI |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus, CI |

Rows period_jitter, duty_cycle_low, duty_cycle_high, power and the three flow rows are not built yet (see Not signed off).

### Project rows

These rows are the project's own, in `signoff/karvel.toml`. They hold the budgets of the plan that the specification's rows rest on.

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| pump_charge_mismatch (aC a cycle, worst of 10 mismatch samples at 0.5 V, vdd/2 and vdd - 0.5 V) | at most 20 | 10.62 | | | schematic, CI |
| c1_leakage (nA into C1 at 125 °C) | at most 0.3 | 0.088 | 0.088 | 0.088 | schematic, CI |
| modulation_charge (aC a cycle over a triangle period) | at most 20 | 9.89 | 7.50 | 10.69 | schematic, CI |
| band_hold (%, smallest margin) | at least 0.5 | 6.37 | 4.31 | 5.12 | schematic, CI |
| pump_match_acquisition, pump_match_tracking, pump_match_forced (%) | at most 3 | 1.39 | 2.31 | 1.73 | schematic, CI |
| integral_match_acquisition, integral_match_tracking (%) | at most 3 | 1.64 | 1.70 | 2.55 | schematic, CI |
| buffer_gm (mS) | at least 0.5 | 0.586 | 0.554 | 0.612 | schematic, CI |
| pfd_pulse_long, pfd_pulse_short (ps, pulse with both pumps on) | 250 to 550 | 373 | 501 | 293 | schematic, CI |
| pfd_dead_zone (charge at ±20 ps against the linear value) | at least 0.8 | 1.19 | 1.15 | 1.22 | schematic, CI |
| divider_ratios, divider_prescaler (errors, N = 8 to 16 at 900 MHz) | 0 | 0 | 0 | 0 | schematic, CI |
| lock_count (count error over ten transistor cycles) | 0 | 0 | 0 | 0 | schematic, CI |
| correction_sign | at least 1 | 1 | 1 | 1 | schematic, CI |

The three planted faults (`tests/faults/`) are [[fault]] entries: a plain switch where the loop filter's T-switch belongs (row c1_leakage), a tracking reference diode of half its size in the proportional pump (row tracking_bandwidth) and an ungated APB write (row logic_bench). All three were caught in the CI run (551 s for the three, after the rows).

### Oscillator

The second ring keeps three pseudo-differential current-starved stages with four binary band bits on every ring node. Its current is the sum of a share that rises with temperature (the constant-gm bias_oscillator), a share that falls (a Vgs/R loop) and the control share, mixed so that the frequency at a fixed band, trim and control moves as little as it can from -40 to 125 °C. The trim scales the whole ring current in steps of 0.94 to 1.82%, so the start-up search at vdd/2 leaves every lock point within 1% of mid-control. Wire loads come from a floorplan sketch of the drawn ring: each net's length times 0.177 fF/µm, a dense metal 1 wire extracted by Magic with the kit's technology file. The drawn ring will run slower than this schematic, and fmax at ss leaves 12% over the 844 MHz that the plan asks at vdd - 0.5 V.

| figure (bench ring) | tt | ss | ff |
|---|---|---|---|
| local g at the lock points (1/V; the plan asks 0.2 to 0.3) | 0.257 to 0.300 | 0.185 to 0.239 | 0.343 to 0.382 |
| largest lock point offset from mid-control after the search (%) | 0.95 | 0.93 | 0.85 |
| largest drift from -40 to 125 °C at a fixed band, trim and control (%) | 1.00 | 2.08 | 2.03 |
| trim step (%) | 1.28 to 1.42 | 0.94 to 1.06 | 1.72 to 1.82 |
| ring and v_to_i power at 800 MHz (mW) | 1.88 | 1.46 | 2.44 |

At the crossings, run once with the same bench (`--at temp=-40` at ss, `--at temp=125 --at vdd=1.71` at ff), the range is 240.7 to 949.0 MHz and 353.8 to 1276.5 MHz, the smallest overlap 10.3% and 4.6%, and band_hold 4.09% and 2.81%.

![Ring tuning at tt, ss and ff](doc/tuning.png)

### Closed loop

Bench `loop` runs the specification's split at N = 16 (800 MHz) at every corner, with device bypass off:

- **Settling run**: 4.5 µs from a phase error of 2.2 ns, with v_to_i, ring and divider behavioural (fitted to the corner's characterisation and scaled to the open core's frequency) and every other block on transistors. It gives `lock_phase_ps` over the last 20 reference cycles (rows lock_typical and lock), the times to 100 ps and 50 ps, the drift over the last 20 cycles and a stall count (flat stretches with a non-zero error).
- **Ten transistor cycles**: the whole core on transistors, started from the settled state with the phase error 250 ps late and 250 ps early. It gives the count against 10 N (row lock_count) and the sign of C1's correction (row correction_sign).
- **Step runs**: two 1.5 µs runs of the whole core on transistors from the preset, at once, a 2.2 ns phase step and a 0.2% reference frequency step with the first edges aligned. The model runs from the same presets.

`phase_step_error_pct` is the largest difference, over the reference edges of the 1.5 µs run, between the phase error of the model and that of the transistor core started from the same preset, as a share of the transistors' largest phase error. `freq_step_error_pct` is the same for the frequency step. The model used there is the corner's characterised model with two fits made from the bench's own runs: the ring's slope and frequency at the preset from the open-core runs, and the proportional pump's gain and standing charge from the ten-cycle runs. Without the fits the frequency step gives about 25 to 30%.

| figure (bench loop, CI run) | tt | ss | ff |
|---|---|---|---|
| preset band, trim and control | 12, 5, 0.908 V | 14, 4, 0.883 V | 10, 4, 0.938 V |
| settling run: time to 100 ps and to 50 ps (µs) | 2.48, 3.18 | 2.58, 3.60 | 2.34, 2.76 |
| settling run: drift over the last 20 cycles (ps), stalls | 9.2, 0 | 8.9, 0 | -0.3, 0 |
| step runs against the model without its two fits (phase, frequency, %) | 4.6, 25.7 | 4.5, 22.7 | 6.0, 30.3 |
| wall time of the corner in CI (minutes) | 59.1 | 58.0 | 53.6, started 12.8 minutes after tt and ss |

![Loop bench at tt](doc/lock_tt.png)
![Loop bench at ss](doc/lock_ss.png)
![Loop bench at ff](doc/lock_ff.png)

The full transistor settling run (`make loop-full CORNER=tt,ss,ff` on commit 2a63a3f, the commit of the CI run) runs the whole core on transistors from the same presets and a 2.2 ns start for 4.5 µs. It settles a little more slowly than the split's settling run, whose v_to_i, ring and divider are behavioural, and leaves a larger error over its last 20 cycles, still well inside row lock's 100 ps:

| figure (make loop-full, schematic) | tt | ss | ff |
|---|---|---|---|
| phase error over the last 20 cycles (ps; the split's settling run in CI) | 27.5 (20.2) | 51.9 (37.4) | 13.3 (8.3) |
| time to 100 ps and to 50 ps (µs; the split's) | 2.58, 3.58 (2.48, 3.18) | 2.84, 4.14 (2.58, 3.60) | 2.40, 2.84 (2.34, 2.76) |
| drift over the last 20 cycles (ps), stalls | 6.1, 0 | 9.4, 0 | -0.1, 0 |
| model, with its ring fitted to the open runs, against the run, measured as the step rows measure it (%) | 5.2 | 4.2 | 5.5 |
| CPU of the 4.5 µs run, of the whole corner (minutes) | 47.3, 55.7 | 46.4, 53.7 | 55.5, 65.6 |

### Model and controller

The model (`model/karvel`) advances the analog core one reference edge at a time in numba, with the block tables measured at the corner by the block characterisation (`benches/characterise.py`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`). Bench `model` characterises the blocks at the corner and at the temperature ends, then runs the RTL sequencer against the model through cocotb and Icarus: cold start and spread at every N, targets at the top and bottom of a band's control range at N = 8 and 16, and relock after standbys of 10 µs and 1 s at the corner's 125 °C leakage. The bandwidths and phase margin come from the linear analysis at the codes the sequencer chose.

| figure (bench model, CI run) | tt | ss | ff |
|---|---|---|---|
| cold start, fastest to slowest of 13 cases (µs) | 11.22 to 17.46 | 11.24 to 17.48 | 11.20 to 17.86 |
| relock after standbys of 10 µs and 1 s (µs) | 3.94 to 4.06 | 4.00 to 4.22 | 3.90 to 4.00 |
| spread error over 13 cases (%) | 0.07 to 2.91 | 0.48 to 2.87 | 0.07 to 2.14 |
| spread error with the codes calibrated at the other temperature end (%, recorded, not a gate) | -7.4 to +9.6 | -17.6 to +27.2 | -9.0 to +7.5 |
| CPU of the characterisation and of the cosimulation (minutes) | 12.4, 2.6 | 8.0, 3.8 | 12.8, 2.7 |

![Spread spectrum, model at tt](doc/spectrum_tt.png)

Bench `logic` runs karvel_control in Icarus around the model with the typical parameters (`model/karvel/data/tt.json`, generated by `make parameters`): cold start at every N, a target at a band edge, calibrations that cannot succeed, loss of lock, standby and relock, spread enable, disable and depth change, a write of N, bad register accesses and the count gate's delay swept over one ring period. An Icarus reset test checks that every output is known during and after reset, and Yosys maps the RTL onto sky130_fd_sc_hd. In the CI run it printed failures = 0 and unknown_outputs = 0, in 52 CPU seconds.

### CPU time

CPU time of one-thread ngspice and Python, in minutes. The command benches count their own child processes and print it, a corner at a time. In the CI run up to 16 processes shared 8 cores, so a process ran about 1.3 to 1.5 times slower than alone. The block benches were timed together over their three corners with `signoff sim --corner tt,ss,ff -j 2` on commit 2a63a3f, while `make loop-full` kept the other cores busy.

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| loop (characterisation, preset, settling, ten cycles, step runs) | 81.3 (8.9, 5.1, 16.5, 8.4, 42.5) | 77.4 (6.3, 5.4, 17.3, 8.7, 39.7) | 82.4 (8.0, 4.6, 17.7, 6.8, 45.3) | CI |
| ring | 20.9 | 17.5 | 23.6 | CI |
| model (characterisation, cosimulation) | 15.1 (12.4, 2.6) | 11.8 (8.0, 3.8) | 15.6 (12.8, 2.7) | CI |
| logic | 0.9 | | | CI, no corner |
| pump_charge, 10 mismatch samples | 37.6 | | | timed apart |
| pump, pfd, divider, filter_buffer, three corners together | 3.0, 8.7, 9.6, 0.1 | | | timed apart |
| modulation_charge, c1_leakage, three corners together | 4.7, 0.2 | | | timed apart |

The whole CI run took 76 minutes of wall time (4573 s) on this machine (8 cores), against the aim of about 60 minutes: 0.7 minutes to install and build, 66.4 minutes for the rows and 9.2 minutes for the three faults. The loop bench sets it. signoff starts the runs in the order of the locked rows, so with `-j 8` the loop at ff is the ninth run and started 12.8 minutes in, when the first model run ended; it ended last, at 66.4 minutes. On its two processes the bench does about 40 CPU minutes a process a corner, and the step runs on transistors are more than half of it.

## Not signed off

Only SIGNOFF PASS is signed off, and Karvel is not: the sign-off ends SIGNOFF OPEN at best, with every open item in `signoff/pending`. What is open:

- Rows period_jitter, duty_cycle_low, duty_cycle_high and power, and the logic through the stock flow (logic_setup_slack, logic_hold_slack, logic_route), are not built.
- The ring is not drawn, so no figure comes from an extracted layout, and the range rows hold the schematic with its wire estimates only.
- Plan figures that are missed: local g of the ring (0.185 to 0.382 against 0.2 to 0.3), its drift at ss and ff (2.08% and 2.03% against 2%), the control triangle against C1's (-2.1 to -3.0% against 0.5%), the slew's resolution (-0.15 to +0.02% against 0.1%), the filter buffer's Gm at the ff, 125 °C, 1.71 V crossing (0.389 mS against 0.5), and the spread drift over temperature (recorded, not a gate yet).
- CI takes too long. The CI run of 2a63a3f ended SIGNOFF OPEN, with every built row met at every corner it names and the three faults caught, in 76 minutes (70 in a second run) against the aim of about 60 (pending ci_time, with three attempts in `doc/failures.md`).

## Running it

The project needs the `signoff` command, ngspice, xschem, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`, all present on the project's machines, and Python 3 with the packages in `requirements.txt`. `signoff` is the project's sign-off: its last line gives the verdict, and only SIGNOFF PASS is signed off. Until every row is met it ends SIGNOFF OPEN, with each open item listed in `signoff/pending`.

```
make setup signoff    # install the Python packages, netlist the schematics and run the whole sign-off
make test             # unit tests of the model and the measurement code
```

CI runs `.ci/run`, which installs what it uses, runs both of these and prints the open items. Other targets:

| target | what it does |
|---|---|
| `make parameters` | runs the model bench at tt and writes `model/karvel/data/tt.json` (generated, used by the logic bench) |
| `make logic` | the logic bench alone |
| `make loop-full CORNER=tt` | the whole core on transistors from a 2.2 ns start for 4.5 µs (outside CI, 54 to 66 CPU minutes a corner; `CORNER=tt,ss,ff` runs all three at once) |
| `make plots` | the figures in `doc/` from the last `make signoff` |

A single bench can be run while designing, for example `signoff sim signoff/karvel.toml ring --corner ss`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one xschem schematic a leaf block, and `karvel_analog.spice`, the hand-written level above them |
| rtl/ | karvel_control: sequencer, counter, divider of the reference, triangle, synchronizer and APB registers |
| benches/ | ngspice decks of the blocks, the command benches (`ring.py`, `model_bench.py`, `loop.py`, `logic.py`), the block characterisation for the model, the cocotb harness and the loop's behavioural stand-ins |
| model/ | the Python package `karvel`: the edge-by-edge loop model, its linear analysis, and the edge, settling, spread and spectral-peak measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, failure log and plots |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |

Netlists, simulation output and waveforms are built into `build/` and never committed.
