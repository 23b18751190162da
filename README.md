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

The ring is drawn in Magic and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are xschem schematics with junction areas and estimated wire loads, simulated in ngspice with the kit's models. Each figure below says whether it comes from the extracted ring, the schematic or the model.

The runs are named as follows.

| run | what it is |
|---|---|
| CI | `.ci/run` on a clean clone of commit 2ef04ff (`signoff run signoff/ring.toml -j 2` beside `signoff run signoff/karvel.toml -j 8`), started 2026-12-21 10:46; signoff/ring.toml ended SIGNOFF PASS; signoff/karvel.toml ended SIGNOFF OPEN with the three faults caught; exit 0 at 12:21, 95 minutes |
| bare schematic | bench ring on the ring's schematic without wire loads (`signoff sim ... ring --schematic` at tt, ss and ff on the schematic of commit 795ff7e) |

### Rows of the specification

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| range_low (MHz, lowest band at 0.5 V) | at most 398 | 261.1 | 233.7 | 290.6 | extracted ring, CI |
| range_high (MHz, highest band at vdd - 0.5 V) | at least 804 | 1060.9 | 850.4 | 1371.2 | extracted ring, CI |
| band_overlap (%) | at least 1 | 13.68 | 5.99 | 24.74 | extracted ring, CI |
| cold_start (µs, worst of 13 cases) | at most 20 | 17.52 | 17.50 | 17.88 | model, CI |
| relock (µs, worst) | at most 8 | 4.08 | 4.26 | 4.00 | model, CI |
| relock_fast (stretch) | at most 4 | 4.08, missed | 4.26, missed | 4.00, met | model, CI |
| spread_accuracy (%, worst) | at most 10 | 1.89 | 2.60 | 2.23 | model, CI |
| spectral_peak (dB) | at least 15 | 15.64 | 15.77 | 15.86 | model, CI |
| spectral_peak_stretch (stretch) | at least 17 | missed | missed | missed | model, CI |
| tracking_bandwidth (kHz) | 6 to 10 | 7.82 to 9.16 | 8.03 to 9.31 | 8.04 to 9.09 | model, CI |
| acquisition_bandwidth (kHz) | 350 to 650 | 386 to 457 | 387 to 447 | 397 to 455 | model, CI |
| phase_margin (degrees, least) | at least 45 | 61.3 | 60.4 | 57.2 | model, CI |
| period_jitter (ps rms, worst of 400 and 800 MHz) | at most 5 | 3.33 | 2.87 | 3.71 | estimate from the extracted ring's kicks and .noise, CI |
| lock_typical, lock (ps over the last 20 cycles) | at most 100 | 20.8 | 40.3 | 9.2 | extracted ring and schematic blocks, settling run of the split, CI |
| phase_step_agreement (%) | at most 20 | 7.3 | 6.7 | 6.2 | extracted ring and schematic blocks against the model, CI |
| frequency_step_agreement (%) | at most 20 | 4.6 | 3.1 | 4.3 | extracted ring and schematic blocks against the model, CI |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus around the model, CI |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus, CI |

Rows duty_cycle_low, duty_cycle_high, power and the three flow rows are not built yet (see Not signed off).

### Project rows

These rows are the project's own, in `signoff/karvel.toml`. They hold the budgets of the plan that the specification's rows rest on.

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| pump_charge_mismatch (aC a cycle, worst of 10 mismatch samples at 0.5 V, vdd/2 and vdd - 0.5 V) | at most 20 | 10.62 | | | schematic, CI of 2a63a3f |
| c1_leakage (nA into C1 at 125 °C) | at most 0.3 | 0.088 | 0.088 | 0.088 | schematic, CI of 2a63a3f |
| modulation_charge (aC a cycle over a triangle period) | at most 20 | 9.89 | 7.50 | 10.69 | schematic, CI of 2a63a3f |
| band_hold (%, smallest margin) | at least 0.5 | 7.65 | 4.33 | 6.67 | extracted ring, CI |
| ring_alone_currents (%, starve current table of bench ring_alone against bias and v_to_i) | at most 0.5 | 0.000 | 0.000 | 0.001 | schematic, CI |
| pump_match_acquisition, pump_match_tracking, pump_match_forced (%) | at most 3 | 1.39 | 2.31 | 1.73 | schematic, CI of 2a63a3f |
| integral_match_acquisition, integral_match_tracking (%) | at most 3 | 1.64 | 1.70 | 2.55 | schematic, CI of 2a63a3f |
| buffer_gm (mS) | at least 0.5 | 0.586 | 0.554 | 0.612 | schematic, CI of 2a63a3f |
| pfd_pulse_long, pfd_pulse_short (ps, pulse with both pumps on) | 250 to 550 | 373 | 501 | 293 | schematic, CI of 2a63a3f |
| pfd_dead_zone (charge at ±20 ps against the linear value) | at least 0.8 | 1.19 | 1.15 | 1.22 | schematic, CI of 2a63a3f |
| divider_ratios, divider_prescaler (errors, N = 8 to 16 at 900 MHz) | 0 | 0 | 0 | 0 | schematic, CI of 2a63a3f |
| lock_count (count error over ten transistor cycles) | 0 | 0 | 0 | 0 | extracted ring and schematic blocks, CI |
| correction_sign | at least 1 | 1 | 1 | 1 | extracted ring and schematic blocks, CI |

The rows marked "CI of 2a63a3f" come from block benches that hold neither the ring nor any schematic changed since that run; their figures in the CI run of 2ef04ff had not been read when this table was written.

The four planted faults are [[fault]] entries: a plain switch where the loop filter's T-switch belongs (row c1_leakage), a tracking reference diode of half its size in the proportional pump (row tracking_bandwidth) and an ungated APB write (row logic_bench) in `signoff/karvel.toml`, and the band select lines handed to the band switches in reverse order in the layout script (lvs) in `signoff/ring.toml`. The layout fault was caught in the CI run. The other three were caught in the CI run of 2a63a3f; they were caught again in the CI run of 2ef04ff.

### Oscillator

The ring has three pseudo-differential current-starved stages with four binary band bits on every ring node. Its current is the sum of a share that rises with temperature (the constant-gm bias_oscillator), a share that falls (a Vgs/R loop) and the control share, mixed so that the frequency at a fixed band, trim and control moves as little as it can from -40 to 125 °C. The trim scales the whole ring current, so the start-up search at vdd/2 leaves every lock point within about 1% of mid-control.

| figure (bench ring, extracted ring, CI run) | tt | ss | ff |
|---|---|---|---|
| local g at the lock points (1/V; the plan asks 0.2 to 0.3) | 0.274 to 0.316 | 0.203 to 0.238 | 0.360 to 0.397 |
| largest lock point offset from mid-control after the search (%) | 0.71 | 0.50 | 1.00 |
| largest drift from -40 to 125 °C at a fixed band, trim and control (%) | 1.19 | 2.29 | 1.18 |
| trim step (%) | 1.34 to 1.48 | 0.99 to 1.11 | 1.78 to 1.88 |
| largest band step at mid-control (%) | 9.94 | 10.52 | 10.46 |
| ring and v_to_i power at 800 MHz (mW) | 1.94 | 1.49 | 2.54 |

The drawn ring runs slower than its bare schematic, most at the top band, where the wiring is the largest share of each node:

| extracted over bare schematic, at mid-control and trim 0 (bench ring, CI run and bare schematic) | tt | ss | ff |
|---|---|---|---|
| band 15 (top) | 0.761 (883.7 / 1161.3 MHz) | 0.766 (745.8 / 973.7 MHz) | 0.755 (1068.0 / 1413.8 MHz) |
| band 8 (middle) | 0.828 (490.9 / 593.0 MHz) | 0.832 (419.5 / 503.9 MHz) | 0.824 (583.9 / 708.8 MHz) |
| band 0 (bottom) | 0.876 (306.3 / 349.7 MHz) | 0.881 (260.5 / 295.7 MHz) | 0.874 (361.3 / 413.4 MHz) |

The crossings were run once on the schematic with its wire estimates, before the ring was drawn (`--at temp=-40` at ss, `--at temp=125 --at vdd=1.71` at ff): 240.7 to 949.0 MHz and 353.8 to 1276.5 MHz, the smallest overlap 10.3% and 4.6%, and band_hold 4.09% and 2.81%. They have not been run on the extracted ring.

![Ring tuning at tt, ss and ff, extracted ring](doc/tuning.png)

### Ring layout

The ring is drawn by `layout/ring.tcl`, a short Magic script for this block alone, run by `make layout` into `build/layout/`. One half-stage is drawn as a cell and placed six times, three columns of a p half with its n half rotated by 180 degrees above it, so both halves carry the same wiring and share the n-well and the vdd plate. Each half holds its tail and head (two fingers on one drain), the input, latch and switching devices, the four band switches beside the phase line, and its 15 MIM units over the MOS capacitors that sit beside them. The ring tracks run on metal 4 over the tail rows. A spine on the left carries vss, starve_p, starve_n and the inverted band lines, with the four band inverters beside it. Every port is labelled on metal in the top cell.

`signoff run signoff/ring.toml` judges the drawing and the ring alone:

| check (signoff/ring.toml, CI run) | result |
|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no error |
| lvs (Magic extraction, netgen) | 122 devices and 10 ports match |
| pex (capacitance only) | 386.3 fF of wiring |
| area | 1723 µm² |
| ring_swing (V, smallest differential peak-to-peak over every band at the lowest and highest current) | 3.44 at tt, 3.23 at ss, 3.57 at ff, against at least 1.2 |
| layout fault (band select lines handed to the switches in reverse order) | caught by lvs |

Bench `ring_alone` drives the extracted ring from a copy of v_to_i's output stage built from kit devices, fed by the starve currents of bias and v_to_i at the corner's lowest and highest control, with the first stages of the divider and the clock buffer as loads. The currents are a table in the bench. Bench `ring_alone_currents` in `signoff/karvel.toml` holds that table to the bias and v_to_i schematics at every corner (row ring_alone_currents, at most 0.5%).

The extracted wiring is heavier than the floorplan sketch assumed: 13.3 to 13.9 fF on the phase nodes (6.7 estimated), about 15 fF on the outputs (9.9) and 2.7 to 12 fF on the capacitor nodes (0.7). The starve lines run on poly through the three columns, about 3 kΩ from the spine to the far column, which capacitance-only extraction does not see.

![Ring layout](doc/ring_layout.png)

### Jitter

Row period_jitter is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so a noiseless run gives no random jitter and none is quoted. Bench `jitter` runs at every corner at the 400 and 800 MHz lock points of the extracted ring, driven by v_to_i and the bias block and loaded as in the product:

- The impulse sensitivity of every ring node that a device's drain or source sits on comes from 20 kicks of 2 fC in one transient a node, read as the lasting shift of the output crossings against an unkicked run. The first and output stages of the p half are kicked. The second stage stands for the first shifted by two thirds of a period and the n half for the p half shifted by half a period, which the bench checks on one node of each (2 to 9.5% apart).
- Each ring device's channel noise comes from .noise (KLU off) at 24 bias points of the cycle, with a copy of the device held at its terminal voltages. White noise and the flicker coefficient are read over 10 kHz to 100 MHz.
- The control path is the filter buffer, R1, C1, C2 and the idle pumps at the lock point, and v_to_i with the bias block, referred to the ring's fractional frequency through the measured starve gains.
- The clock buffer's edge noise comes from kicks on its switching nodes.
- In lock the oscillator-side noise is shaped by the tracking loop of the committed typical parameters (about 9.8 kHz), because the calibration sets both bandwidths from its counts at every corner.

The calculation (impulse sensitivity, white and flicker rates, loop shaping, phase noise and period jitter) is `karvel.jitter`, with its tests.

| period jitter in lock (ps rms, bench jitter, extracted ring, CI run) | tt | ss | ff |
|---|---|---|---|
| 400 MHz: total (ring, control path filter, bias and v_to_i, clock buffer) | 3.33 (0.42, 0.07, 3.28, 0.38) | 2.87 (0.51, 0.06, 2.75, 0.61) | 3.71 (0.37, 0.08, 3.67, 0.39) |
| 800 MHz: total (same order) | 1.56 (0.29, 0.03, 1.50, 0.33) | 1.34 (0.34, 0.02, 1.22, 0.41) | 1.88 (0.26, 0.04, 1.83, 0.32) |
| ring's phase-noise constant c at 400 and 800 MHz (s) | 5.8e-17, 5.9e-17 | 9.4e-17, 8.2e-17 | 4.0e-17, 4.5e-17 |

The ring itself is quiet, about a hundred times under the plan's c of 6.4e-15 s. The flicker noise of the bias block and v_to_i sets 84 to 98% of the variance, led by the bias block's NMOS diode and v_to_i's starve_n diode, and misses the plan's 1.4 ps for the control path (pending control_noise). It enters the ring's current directly, so the loop only removes it below the 9.8 kHz tracking bandwidth, and the phase noise peaks near that bandwidth. Larger gate areas in those devices, or a filter on starve_n, are the remedy if the row needs margin.

![Phase noise by source](doc/phase_noise.png)

### Closed loop

Bench `loop` runs the specification's split at N = 16 (800 MHz) at every corner, with device bypass off:

- **Settling run**: 4.5 µs from a phase error of 2.2 ns, with v_to_i, ring and divider behavioural (fitted to the corner's characterisation and scaled to the open core's frequency) and every other block on transistors. It gives `lock_phase_ps` over the last 20 reference cycles (rows lock_typical and lock), the times to 100 ps and 50 ps, the drift over the last 20 cycles and a stall count (flat stretches with a non-zero error).
- **Ten transistor cycles**: the whole core on transistors, started from the settled state with the phase error 250 ps late and 250 ps early. It gives the count against 10 N (row lock_count) and the sign of C1's correction (row correction_sign).
- **Step runs**: two 1.5 µs runs of the whole core on transistors from the preset, at once, a 2.2 ns phase step and a 0.2% reference frequency step with the first edges aligned. The model runs from the same presets.

`phase_step_error_pct` is the largest difference, over the reference edges of the 1.5 µs run, between the phase error of the model and that of the transistor core started from the same preset, as a share of the transistors' largest phase error. `freq_step_error_pct` is the same for the frequency step. The model used there is the corner's characterised model with two fits made from the bench's own runs: the ring's slope and frequency at the preset from the open-core runs, and the proportional pump's gain and standing charge from the ten-cycle runs. Without the fits the frequency step gives about 25 to 30%.

| figure (bench loop, extracted ring and schematic blocks, CI run) | tt | ss | ff |
|---|---|---|---|
| preset band, trim and control | 13, 6, 0.923 V | 15, 7, 0.859 V | 11, 5, 0.928 V |
| settling run: time to 100 ps and to 50 ps (µs) | 2.56, 3.24 | 2.72, 3.72 | 2.30, 2.72 |
| settling run: drift over the last 20 cycles (ps), stalls | 9.41, 0 | 9.34, 0 | -0.11, 0 |
| step runs against the model without its two fits (phase, frequency, %) | 2.8, 19.0 | 3.0, 19.0 | 4.5, 26.1 |
| wall time of the corner in CI (minutes) | 59, started 17 minutes in | 57, started 18 minutes in | 62, started 20 minutes in |

The three lock plots below are still those of the CI run of 2a63a3f on the schematic ring, as their titles say; they were not redrawn from the run of 2ef04ff, which had not ended.

![Loop bench at tt](doc/lock_tt.png)
![Loop bench at ss](doc/lock_ss.png)
![Loop bench at ff](doc/lock_ff.png)

The full transistor settling run (`make loop-full CORNER=tt,ss,ff` on commit 2a63a3f, with the ring's schematic and its wire estimates, before the ring was drawn) runs the whole core on transistors from the same presets and a 2.2 ns start for 4.5 µs. It settles a little more slowly than the split's settling run, whose v_to_i, ring and divider are behavioural, and leaves a larger error over its last 20 cycles, still well inside row lock's 100 ps:

| figure (make loop-full, schematic ring) | tt | ss | ff |
|---|---|---|---|
| phase error over the last 20 cycles (ps; the split's settling run in the CI run of 2a63a3f) | 27.5 (20.2) | 51.9 (37.4) | 13.3 (8.3) |
| time to 100 ps and to 50 ps (µs; the split's) | 2.58, 3.58 (2.48, 3.18) | 2.84, 4.14 (2.58, 3.60) | 2.40, 2.84 (2.34, 2.76) |
| drift over the last 20 cycles (ps), stalls | 6.1, 0 | 9.4, 0 | -0.1, 0 |
| model, with its ring fitted to the open runs, against the run, measured as the step rows measure it (%) | 5.2 | 4.2 | 5.5 |
| CPU of the 4.5 µs run, of the whole corner (minutes) | 47.3, 55.7 | 46.4, 53.7 | 55.5, 65.6 |

### Model and controller

The model (`model/karvel`) advances the analog core one reference edge at a time in numba, with the block tables measured at the corner by the block characterisation (`benches/characterise.py`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`). Bench `model` characterises the blocks at the corner and at the temperature ends, then runs the RTL sequencer against the model through cocotb and Icarus: cold start and spread at every N, targets at the top and bottom of a band's control range at N = 8 and 16, and relock after standbys of 10 µs and 1 s at the corner's 125 °C leakage. The bandwidths and phase margin come from the linear analysis at the codes the sequencer chose.

| figure (bench model, CI run) | tt | ss | ff |
|---|---|---|---|
| cold start, fastest to slowest of 13 cases (µs) | 11.26 to 17.52 | 11.30 to 17.50 | 11.18 to 17.88 |
| relock after standbys of 10 µs and 1 s (µs) | 3.96 to 4.08 | 4.02 to 4.26 | 3.90 to 4.00 |
| spread error over 13 cases (%) | 0.15 to 1.89 | 0.83 to 2.60 | 0.03 to 2.23 |
| spread error with the codes calibrated at the other temperature end (%, recorded, not a gate) | -7.9 to +13.3 | -16.9 to +26.4 | -2.7 to +3.8 |

The model's ring comes from the extracted ring's characterisation at the corner.

![Spread spectrum, model at tt](doc/spectrum_tt.png)

Bench `logic` runs karvel_control in Icarus around the model with the typical parameters (`model/karvel/data/tt.json`, generated by `make parameters`): cold start at every N, a target at a band edge, calibrations that cannot succeed, loss of lock, standby and relock, spread enable, disable and depth change, a write of N, bad register accesses and the count gate's delay swept over one ring period. An Icarus reset test checks that every output is known during and after reset, and Yosys maps the RTL onto sky130_fd_sc_hd. In the CI run it printed failures = 0 and unknown_outputs = 0, in 37 CPU seconds.

### CPU time

CPU time of one-thread ngspice and Python, in minutes. The command benches count their own child processes and print it, a corner at a time. In the CI run about 12 to 16 processes shared 8 cores, so a process ran about 1.3 to 1.7 times slower than alone. The block benches were timed together over their three corners with `signoff sim --corner tt,ss,ff -j 2` on commit 2a63a3f, while `make loop-full` kept the other cores busy; they do not hold the ring.

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| loop (characterisation, preset, settling, ten cycles, step runs) | 81.2 (7.1, 4.6, 15.4, 8.8, 45.4) | 77.0 (5.4, 4.5, 16.1, 8.2, 42.8) | 86.2 (8.7, 3.6, 16.9, 7.8, 49.1) | CI |
| ring | 22.1 | 18.4 | 24.5 | CI |
| model (characterisation, cosimulation) | 22.3 (18.9, 3.4) | 17.7 (14.2, 3.4) | 21.7 (18.0, 3.6) | CI of b0d7693 |
| jitter | 49.5 | 37.8 | 47.2 | CI |
| ring_alone (signoff/ring.toml) | 1.5 | 1.2 | 1.3 | CI |
| ring_alone_currents | under 0.1 | under 0.1 | under 0.1 | timed apart |
| logic | 0.6 | | | CI, no corner |
| pump_charge, 10 mismatch samples | 37.6 | | | timed apart |
| pump, pfd, divider, filter_buffer, three corners together | 3.0, 8.7, 9.6, 0.1 | | | timed apart |
| modulation_charge, c1_leakage, three corners together | 4.7, 0.2 | | | timed apart |

The CI run of 2ef04ff started at 10:46. The ring's own configuration ended SIGNOFF PASS early in the run. In the main configuration signoff starts the jitter runs before the loop runs, because row period_jitter precedes the lock rows in the locked limits, so the loop started 17 to 20 minutes in and its corners took 57 to 59 wall minutes. The loop at ff ended about 82 minutes in, and the three faults took 767 s after the rows. The run ended SIGNOFF OPEN with exit 0 at 12:21, 95 minutes in all. The aim is about 60 minutes (pending ci_time).

## Not signed off

Only SIGNOFF PASS is signed off. The drawn ring's own configuration (`signoff/ring.toml`) ends SIGNOFF PASS. Karvel as a whole is not signed off: its configuration ends SIGNOFF OPEN at best, with every open item in `signoff/pending`. What is open:

- Rows duty_cycle_low, duty_cycle_high and power, and the logic through the stock flow (logic_setup_slack, logic_hold_slack, logic_route), are not built, nor is the datasheet.
- Plan figures that are missed: local g of the ring on the extracted ring (0.203 to 0.397 against 0.2 to 0.3), its drift at ss (2.29% against 2%), the lock point's offset from mid-control after the search (1.004% at ff against 1%), the control path's share of the period jitter (2.75 to 3.67 ps at 400 MHz against 1.4 ps, finding 26 of the design review), the control triangle against C1's (-2.1 to -3.0% against 0.5%), the slew's resolution (-0.15 to +0.02% against 0.1%), the filter buffer's Gm at the ff, 125 °C, 1.71 V crossing (0.389 mS against 0.5), and the spread drift over temperature (recorded, not a gate yet).
- The crossings (slow and cold, fast and hot at 1.71 V) have not been run on the extracted ring.
- CI takes too long: the CI run of 2ef04ff took 95 minutes, against the aim of about 60 (pending ci_time, with its attempts in `doc/failures.md`).

## Running it

The project needs the `signoff` command, ngspice, xschem, Magic, Netgen, Icarus Verilog, Yosys and the sky130A kit under `$PDK_ROOT`, all present on the project's machines, and Python 3 with the packages in `requirements.txt`. The layout picture needs KLayout's Python module (`$PYTHON_EXE`). `signoff` is the project's sign-off: its last line gives the verdict, and only SIGNOFF PASS is signed off. Until every row is met the main configuration ends SIGNOFF OPEN, with each open item listed in `signoff/pending`.

```
make setup signoff    # install the Python packages, netlist the schematics, draw the ring and run the whole sign-off
make test             # unit tests of the model and the measurement code
```

CI runs `.ci/run`, which installs what it uses, builds the netlists and the ring's layout, runs the tests, runs `signoff run` on both configurations (`signoff/ring.toml`, the drawn ring alone, beside `signoff/karvel.toml`) and prints the open items. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the ring with `layout/ring.tcl` in Magic into `build/layout/ring.gds` |
| `make layout-png` | renders `doc/ring_layout.png` from that GDS with KLayout |
| `make parameters` | runs the model bench at tt and writes `model/karvel/data/tt.json` (generated, used by the logic bench and the jitter bench's loop) |
| `make logic` | the logic bench alone |
| `make loop-full CORNER=tt` | the whole core on transistors from a 2.2 ns start for 4.5 µs (outside CI, 54 to 66 CPU minutes a corner on the schematic ring; `CORNER=tt,ss,ff` runs all three at once) |
| `make plots` | the figures in `doc/` from the last `make signoff` |

A single bench can be run while designing, for example `signoff sim signoff/karvel.toml ring --corner ss`, and the drawn ring's checks with `signoff run signoff/ring.toml`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one xschem schematic a leaf block, and `karvel_analog.spice`, the hand-written level above them |
| rtl/ | karvel_control: sequencer, counter, divider of the reference, triangle, synchronizer and APB registers |
| benches/ | ngspice decks of the blocks, the command benches (`ring.py`, `ring_alone.py`, `jitter.py`, `model_bench.py`, `loop.py`, `logic.py`), the block characterisation for the model, the cocotb harness and the loop's behavioural stand-ins |
| model/ | the Python package `karvel`: the edge-by-edge loop model, its linear analysis, and the edge, settling, swing, spread, spectral-peak and period-jitter measurements |
| layout/ | the ring's layout script for Magic and the script that renders its picture |
| signoff/ | the sign-off configurations (the whole IP, and the drawn ring alone), the locked limits and the pending list |
| doc/ | design review table, failure log, plots and the layout picture |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |

Netlists, the GDS, extractions, simulation output and waveforms are built into `build/` and never committed.
