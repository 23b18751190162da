# Karvel

Karvel is a spread-spectrum clock generator IP for the CK and strobe launch path of a DDR memory controller on SKY130. It multiplies a 50 MHz reference by N = 8 to 16 (400 to 800 MHz in 50 MHz steps) from a 1.8 V supply, and spreads the output by ±0.25% or ±0.5% about its centre with a 97.66 kHz triangle. The triangle comes from a third charge pump that drives a square-wave current into the grounded integrating capacitor of a dual-path loop filter, so the oscillator is modulated directly and the loop's high-pass leaves the triangle almost untouched.

The loop acquires at a 374 to 500 kHz bandwidth and then steps to a 7.31 to 9.53 kHz tracking bandwidth (model, CI of a63cd38), where the proportional pump runs fifty times the integral pump and the 75 pF MIM capacitor acts as 3.75 nF. A unity-gain buffer copies that capacitor's voltage to the resistor path and holds the dump node of every pump. The controller (`rtl/`, SystemVerilog, clocked by the reference) calibrates the loop at start-up: bias with C1 preset, band and trim search with the neighbour band counted, window P for the pump code, window B for the spread codes with a signed slew of the calibration leg, acquisition, lock on a count within ±1 over 64 cycles, and the step to tracking.

```
 ref 50 MHz ──► pfd ──► pump_proportional ──────────────► control ──► v_to_i ──► ring ──► clock_buffer ──► ck_out
                 ▲  └─► pump_integral ──► integral (C1)      ▲   (R1, C2)    (trim)    │  (16 bands)  (gated, 100 fF)
                 │      pump_modulation ──►     │            │                          │
                 │                              └─► filter_buffer ──────────────────────┘
                 └──────────────────────── divider (÷N, N = 8..16) ◄──────────────────────┘
                                           count prescaler (÷64, gated) ──► karvel_control (50 MHz, APB)
```

## Results

The [Karvel datasheet](doc/datasheet.md) gives the pins, the register map, the start-up and mode timing and these figures for a team integrating Karvel.

The ring is drawn in Magic and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are xschem schematics with junction areas and estimated wire loads, simulated in ngspice with the kit's models. Each figure below says whether it comes from the extracted ring, the schematic or the model.

The two rows tables and the faults table take their figures from the CI of 975497d, the first run below. The other tables name their run. The runs are named as follows.

| run | what it is |
|---|---|
| CI of 975497d | `.ci/run` on a clean clone of commit 975497d in a fresh temporary folder, with an empty HOME, started 2026-12-23 16:43. The ring's configuration ended `SIGNOFF PASS ring: 5 passed; not applicable: lock, lef, rebuilt, goals` at 16:47, with its layout fault caught and no lock to compare beside the fresh folder. Karvel's ended `SIGNOFF OPEN karvel (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals` at 18:01, with 45 of 46 spec items passed (4200 s) and its three faults caught (424 s). The script exited with status 0 after 77.9 minutes. The end times are the modification times of each configuration's folder. |
| CI of e529226 | `.ci/run` on a clean clone of commit e529226 (`signoff run signoff/ring.toml -j 2` beside `signoff run signoff/karvel.toml -j 8`), with an empty HOME, started 2026-12-23 06:57. The ring's configuration ended `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals` at 07:01, with its layout fault caught. Karvel's ended `SIGNOFF OPEN karvel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` at 08:05, with 45 of 46 spec items passed (3732 s) and its three faults caught (298 s). The script exited with status 0 after 68.0 minutes. The end times are the modification times of each configuration's log. |
| CI of 2d0cbf7 | `.ci/run` on a clean clone of commit 2d0cbf7 in a fresh temporary folder, with an empty HOME, started 2026-12-23 08:35. Since e529226 the flow tests write their gate-level dump from text and the characterisation takes the modulation deck's held voltages once, and the rest changes only records. The ring's configuration ended `SIGNOFF PASS ring: 5 passed; not applicable: lock, lef, rebuilt, goals` at 08:42, with no lock to compare beside the fresh folder, and Karvel's ended SIGNOFF OPEN with 45 of 46 spec items passed (2712 s) and its three faults caught (276 s). The script exited with status 0 after 50.4 minutes. Every row figure of its values.csv equals that of the CI of e529226, so the tables keep that run's name. |
| CI of a63cd38 | `.ci/run` on a clean clone of commit a63cd38 (`signoff run signoff/ring.toml -j 2` beside `signoff run signoff/karvel.toml -j 8`), with an empty HOME, started 2026-12-22 07:04. The ring's configuration ended `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals` at 07:08, with its layout fault caught. Karvel's ended `SIGNOFF OPEN karvel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` at 07:51, with 37 of 44 spec items passed (2549 s) and its three faults caught (283 s). The script started at 07:04:11 and exited with status 0 at 07:51:57, 47.8 minutes later. The machine also ran other work for part of that time (OpenROAD on two threads and short ngspice runs of benches in development). The commits after a63cd38 change only records. Every figure of the tables below equals that of the CI of 9c748cc except those of the settling run and the CPU and wall times. |
| CI of 9c748cc | `.ci/run` on a clean clone of commit 9c748cc (`signoff run signoff/ring.toml -j 2` beside `signoff run signoff/karvel.toml -j 8`), started 2026-12-22 01:57. The ring's configuration ended `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals` at 02:09, with its layout fault caught. Karvel's ended `SIGNOFF OPEN karvel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` at 03:58, with 37 of 44 spec items passed and its three faults caught. The script started at 01:57:53 and exited with status 0 at 03:58:07, 120.2 minutes later, past the 120 minutes after which a run does not land. The console log carries no timestamps, so the end times are the modification times of the console log and of each configuration's log. |
| CI of 2ef04ff | `.ci/run` on a clean clone of commit 2ef04ff (`signoff run signoff/ring.toml -j 2` beside `signoff run signoff/karvel.toml -j 8`). It ended SIGNOFF PASS on the ring's configuration and SIGNOFF OPEN on Karvel's with the faults caught, in 95 minutes. It predates the control-path filters in v_to_i, the transient charge tables and the present loop, ring, divider and jitter benches. |
| CI of 2a63a3f | `.ci/run` on a clean clone of commit 2a63a3f, on the ring's schematic before the ring was drawn. It ended SIGNOFF OPEN in 76 minutes. |
| bare schematic | bench ring on the ring's schematic without wire loads (`signoff sim ... ring --schematic` at tt, ss and ff on the schematic of commit 795ff7e), with the whole divider held in reset as the ring's load, as the bench then had it |

### Rows of the specification

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| range_low (MHz, lowest band at 0.5 V) | at most 398 | 259.9 | 232.7 | 289.2 | extracted ring, CI of 975497d |
| range_high (MHz, highest band at vdd - 0.5 V) | at least 804 | 1050 | 842.3 | 1358 | extracted ring, CI of 975497d |
| band_overlap (%) | at least 1 | 13.8 | 5.99 | 24.9 | extracted ring, CI of 975497d |
| cold_start (µs, worst of 13 cases) | at most 20 | 17.4 | 17.5 | 17.9 | model, CI of 975497d |
| relock (µs, worst) | at most 8 | 4.08 | 4.30 | 4.00 | model, CI of 975497d |
| relock_fast (stretch, µs) | at most 4 | 4.08, missed | 4.30, missed | 4.00 | model, CI of 975497d |
| spread_accuracy (%, worst) | at most 10 | 4.39 | 4.31 | 5.67 | model, CI of 975497d |
| spread_drift (project row, %, worst with the codes of the other temperature end, every N) | at most 10 | 7.30 | 5.97 | 8.41 | model, CI of 975497d |
| spectral_peak (dB) | at least 15 | 15.6 | 15.5 | 15.7 | model, CI of 975497d |
| spectral_peak_stretch (stretch, dB) | at least 17 | 15.6, missed | 15.5, missed | 15.7, missed | model, CI of 975497d |
| tracking_bandwidth (kHz) | 6 to 10 | 7.45 to 8.44 | 7.62 to 8.48 | 8.82 to 9.75 | model, CI of 975497d |
| acquisition_bandwidth (kHz) | 350 to 650 | 414 to 470 | 393 to 439 | 457 to 528 | model, CI of 975497d |
| phase_margin (degrees, least) | at least 45 | 63.4 | 61.8 | 56.0 | model, CI of 975497d |
| period_jitter (ps rms, worst of 400 and 800 MHz, N = 8 and 16) | at most 5 | 1.68 | 1.51 | 1.96 | estimate from the extracted ring's kicks and .noise, shaped by the corner's calibrated tracking loop, CI of 975497d |
| lock_typical, lock (ps over the last 20 cycles, settling run at N = 16) | at most 100 | 29.7 | 50.9 | 2.44 | schematic blocks with v_to_i, ring and divider behavioural (the ring's table from the extracted ring), CI of 975497d |
| phase_step_agreement (%, N = 8) | at most 20 | 2.5 | 2.5 | 3.3 | whole core on transistors with the extracted ring, against the model from block benches alone, CI of 975497d |
| frequency_step_agreement (%, N = 8) | at most 20 | 5.4 | 4.5 | 8.0 | whole core on transistors with the extracted ring, against the model from block benches alone, CI of 975497d |
| duty_cycle_low, duty_cycle_high (%, 800 MHz into 100 fF, lowest and highest of 30 mismatch samples) | 47 to 53 | | 49.30, 51.29 | | extracted ring with schematic v_to_i, bias and clock buffer, CI of 975497d |
| power (mW, 800 MHz, spread on, with the logic) | at most 6 | 4.283 | | | whole core on transistors with the extracted ring, and the routed logic's power in tracking from the flow, CI of 975497d |
| logic_bench (failures) | 0 | 0 | | | RTL in Icarus around the model, CI of 975497d |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL in Icarus, CI of 975497d |
| logic_setup_slack, logic_hold_slack (ns, routed logic at the flow's slow and fast corners with a 5% derate) | at least 0 | 0.444, 0.137 | | | stock OpenROAD flow, CI of 975497d |
| logic_route (detailed-route violations) | 0 | 0 | | | stock OpenROAD flow, CI of 975497d |


### Project rows

These rows are the project's own, in `signoff/karvel.toml`. They hold the budgets of the plan that the specification's rows rest on.

| row | limit | tt | ss | ff | source, run |
|---|---|---|---|---|---|
| control_noise (ps rms, period jitter of the control path at 400 MHz, N = 8) | at most 1.4 | 1.57, missed | 1.30 | 1.82, missed | estimate from .noise through the extracted ring's starve gains, shaped by the corner's calibrated tracking loop, CI of 975497d |
| band_hold (%, smallest margin) | at least 0.5 | 7.17 | 4.35 | 6.44 | extracted ring, CI of 975497d |
| ring_alone_currents (%, starve current table of bench ring_alone against bias and v_to_i) | at most 0.5 | 0.000 | 0.000 | 0.000 | schematic, CI of 975497d |
| pump_charge_mismatch (aC a cycle, worst of 10 mismatch samples at 0.5 V, vdd/2 and vdd - 0.5 V) | at most 20 | 9.98 | | | schematic, CI of 975497d |
| c1_leakage (nA into C1 at 125 °C) | at most 0.3 | 0.0879 | 0.0878 | 0.0880 | schematic, CI of 975497d |
| modulation_charge (aC a cycle over a triangle period) | at most 20 | 10.8 | 7.67 | 12.3 | schematic, CI of 975497d |
| pump_match_acquisition, pump_match_tracking, pump_match_forced (%) | at most 3 | 1.39, 1.37, 1.39 | 2.31, 1.25, 2.31 | 1.09, 1.73, 1.09 | schematic, CI of 975497d |
| integral_match_acquisition, integral_match_tracking (%) | at most 3 | 1.29, 1.64 | 1.70, 0.952 | 1.89, 2.55 | schematic, CI of 975497d |
| buffer_gm (mS) | at least 0.5 | 0.706 | 0.684 | 0.745 | schematic, CI of 975497d |
| buffer_gm_hot_low (mS, ff at 125 °C and 1.71 V) | at least 0.5 | | | 0.675 | schematic, CI of 975497d |
| pfd_pulse_long, pfd_pulse_short (ps, pulse with both pumps on) | 250 to 550 | 373.3, 373.1 | 500.5, 500.1 | 293.2, 293.1 | schematic, CI of 975497d |
| pfd_dead_zone (charge at ±20 ps against the linear value) | at least 0.8 | 1.19 | 1.15 | 1.22 | schematic, CI of 975497d |
| divider_top (ratios N = 8 to 16 not exact at 1.1 times the ring's highest frequency at the corner) | 0 | 0 | 0 | 0 | schematic divider driven by copies of the extracted ring's outputs, CI of 975497d |
| divider_ratios, divider_prescaler (errors, N = 8 to 16 and the prescaler at 1.1 times the ring's highest frequency) | 0 | 0, 0 | 0, 0 | 0, 0 | schematic divider driven by copies of the extracted ring's outputs, CI of 975497d |
| lock_count (count error over ten transistor cycles, N = 16) | 0 | 0 | 0 | 0 | extracted ring and schematic blocks, CI of 975497d |
| correction_sign (N = 16) | at least 1 | 1 | 1 | 1 | extracted ring and schematic blocks, CI of 975497d |
| tracking_step (ps beyond the range before the step, N = 16) | at most 50 | 25.8 | 30.6 | 7.6 | extracted ring and schematic blocks, CI of 975497d |

The four planted faults are [[fault]] entries, each of which must make its row fail:

| fault | configuration | row | caught in the CI of 975497d |
|---|---|---|---|
| a plain switch where the loop filter's T-switch belongs | signoff/karvel.toml | c1_leakage | caught, 0.778 to 32.2 nA |
| a tracking reference diode of half its size in the proportional pump | signoff/karvel.toml | tracking_bandwidth | caught, 13.4 to 16.8 kHz |
| an ungated APB write | signoff/karvel.toml | logic_bench | caught, 4 failures |
| the band select lines handed to the band switches in reverse order in the layout script | signoff/ring.toml | lvs | caught by lvs |

### Oscillator

The ring has three pseudo-differential current-starved stages with four binary band bits on every ring node. Its current is the sum of a share that rises with temperature (the constant-gm bias_oscillator), a share that falls (a Vgs/R loop) and the control share, mixed so that the frequency at a fixed band, trim and control moves as little as it can from -40 to 125 °C. The trim scales the whole ring current, so the start-up search at vdd/2 leaves every lock point within about 1% of mid-control.

Bench `ring` drives the extracted ring from v_to_i and the bias block. It tunes every band at trims 0, 4 and 7, searches band and trim for every N as the sequencer does, and runs each pick at mid-control and 60 mV either side. At -40 and 125 °C it runs the picks at mid-control for the drift, and each end's picks at the ends of the usable control range at the other end for band_hold. The ring is loaded by the divider's input stages, which the bench cuts from the divider's netlist (the input inverters and every gate they drive), and by the gated clock buffer into the pad-driver input. Four decks run at a time and save only out_p and the supply current. The counter behind them barely loads the ring but took more than half of every time point, so it is left out. One tuning sweep of 48 points was run both ways by hand at tt on the extracted ring (commit e834406), with the input stages and with the whole divider held in reset, and the two agreed within 0.008% at every point (Design failures, Ring layout).

| figure (bench ring, extracted ring, CI of a63cd38) | tt | ss | ff |
|---|---|---|---|
| local g at the lock points (1/V; the plan asks 0.2 to 0.3) | 0.272 to 0.315 | 0.200 to 0.238 | 0.360 to 0.395 |
| largest lock point offset from mid-control after the search (%) | 0.789 | 0.500 | 0.996 |
| largest drift from -40 to 125 °C at a fixed band, trim and control (%) | 1.19 | 2.30 | 1.18 |
| trim step (%) | 1.34 to 1.48 | 0.983 to 1.11 | 1.79 to 1.89 |
| largest band step at mid-control (%) | 9.94 | 10.5 | 10.4 |
| ring and v_to_i power at 800 MHz (mW) | 2.22 | 1.71 | 2.88 |
| largest settling error after a trim or control step (%) | 0.154 | 0.184 | 0.187 |

The drawn ring runs slower than its bare schematic, most at the top band, where the wiring is the largest share of each node.

| extracted over bare schematic, at mid-control and trim 0 (bench ring, CI of a63cd38 and bare schematic) | tt | ss | ff |
|---|---|---|---|
| band 15 (top) | 0.761 (883.6 / 1161.3 MHz) | 0.766 (745.9 / 973.7 MHz) | 0.755 (1067.6 / 1413.8 MHz) |
| band 8 (middle) | 0.828 (490.8 / 593.0 MHz) | 0.832 (419.5 / 503.9 MHz) | 0.823 (583.7 / 708.8 MHz) |
| band 0 (bottom) | 0.876 (306.3 / 349.7 MHz) | 0.881 (260.5 / 295.7 MHz) | 0.874 (361.2 / 413.4 MHz) |

The crossings were run once on the schematic with its wire estimates, before the ring was drawn (`--at temp=-40` at ss, `--at temp=125 --at vdd=1.71` at ff): 240.7 to 949.0 MHz and 353.8 to 1276.5 MHz, the smallest overlap 10.3% and 4.6%, and band_hold 4.09% and 2.81%. On the extracted ring the four crossings of the supply, temperature and passives ranges give 177.4 to 1144 MHz, the smallest overlap 1.36% (ss, 125 °C, low passives) and band_hold 2.415% at least (bench ring, `make crossings` on commit 46f12d7, at ff, -40 °C and high passives on commit 2739bbd, recorded in Corner crossings).

![Ring tuning at tt, ss and ff, extracted ring](doc/tuning.png)

### Ring layout

The ring is drawn by `layout/ring.tcl`, a short Magic script for this block alone, run by `make layout` into `build/layout/`. One half-stage is drawn as a cell and placed six times, three columns of a p half with its n half rotated by 180 degrees above it, so both halves carry the same wiring and share the n-well and the vdd plate. Each half holds its tail and head (two fingers on one drain), the input, latch and switching devices, the four band switches beside the phase line, and its 15 MIM units over the MOS capacitors that sit beside them. The ring tracks run on metal 4 over the tail rows. A spine on the left carries vss, starve_p, starve_n and the inverted band lines, with the four band inverters beside it. Every port is labelled on metal in the top cell.

`signoff run signoff/ring.toml` judges the drawing and the ring alone:

| check (signoff/ring.toml, extracted ring, CI of a63cd38) | result |
|---|---|
| drc (the kit's KLayout deck and Magic's full rules) | no violation, with antenna and density rules not run |
| lvs (Magic extraction, netgen) | 122 devices and 10 ports match |
| pex (capacitance only, fF of wiring) | 386.3 |
| area (µm²) | 1723 |
| ring_swing (V, smallest differential peak-to-peak over every band at the lowest and highest current, at least 1.2) | 3.44 at tt, 3.23 at ss, 3.57 at ff |

Bench `ring_alone` drives the extracted ring from a copy of v_to_i's output stage built from kit devices, fed by the starve currents of bias and v_to_i at the corner's lowest and highest control, with the first stages of the divider and the clock buffer as loads. The currents are a table in the bench. Bench `ring_alone_currents` in `signoff/karvel.toml` holds that table to the bias and v_to_i schematics at every corner (row ring_alone_currents, at most 0.5%).

The extracted wiring is heavier than the floorplan sketch assumed: 13.3 to 13.9 fF on the phase nodes (6.7 estimated), about 15 fF on the outputs (9.9) and 2.7 to 12 fF on the capacitor nodes (0.7). The starve lines run on poly through the three columns, about 3 kΩ from the spine to the far column, which capacitance-only extraction does not see.

![Ring layout](doc/ring_layout.png)

### Divider

The band search visits the top band, so the divider must count exactly at the ring's highest frequency, not only at the 800 MHz it divides in lock. Bench `divider` first runs bias, v_to_i and the extracted ring at the top of the ring's range at the corner (band 15, trim 7, control at vdd), loaded by the whole divider counting at N = 16 and by the clock buffer into the pad-driver input. It reads the ring's frequency, levels and 10-90% edges of both outputs, out_p's duty and the skew of out_n's fall against out_p's rise. Two pulse sources then copy those outputs at 1.1 times that frequency, with the edges kept at their own length, and drive the divider through 500 Ω. Every N runs in three decks of three ratios, and the count prescaler runs at N = 16 with 60 gated input edges. Its rows are divider_top, divider_ratios and divider_prescaler, among the project rows above.

| figure (bench divider, extracted ring and schematic divider, CI of a63cd38) | tt | ss | ff |
|---|---|---|---|
| ring's highest frequency, band 15, trim 7, control at vdd (MHz) | 1112.61 | 888.05 | 1454.31 |
| drive, 1.1 times that (MHz) | 1223.87 | 976.85 | 1599.74 |
| out_p rise and fall, 10-90% (ps) | 297.4, 176.4 | 364.9, 229.6 | 234.6, 138.8 |
| out_p duty (%), out_n fall against out_p rise (ps) | 45.7, -38.3 | 46.8, -34.7 | 44.8, -35.7 |
| feedback delay over N = 8 to 16 (ps) | 491.6 to 494.9 | 627.6 to 631.4 | 392.8 to 394.9 |

The bench was also run once at the crossings, outside CI (commit cd832ec, extracted ring), and every ratio and the prescaler were exact at 1334.29 MHz at ff, 125 °C and 1.71 V and at 960.95 MHz at ss and -40 °C.

### Jitter

Row period_jitter and project row control_noise are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so a noiseless run gives no random jitter and none is quoted. Bench `jitter` runs at every corner at the lock points for N = 8 (400 MHz) and N = 16 (800 MHz), on four ngspice processes. The extracted ring is driven by v_to_i and the bias block and loaded by the divider's input stages and the clock buffer into the pad-driver input.

- The lock points come from the sequencer's band and trim search at mid-control, and the local g from a parabola through three controls 60 mV apart.
- The noise is shaped by the tracking loop that calibration sets at the corner. A DC deck of the bias, pumps, buffer and loop filter gives window P's forced controls, with C1 preset and then held while the proportional pump is forced up and down at the calibration code. The ring's frequency is read at those controls, and the pump code follows from window P's arithmetic with the constants read from the RTL (PUMP_CONSTANT_RESET, the calibration code, the count windows and the limits). The loop at that code comes from the bench's own DC and AC decks at the lock point (pump currents, R1, the buffer's Gm, C1, C2 and the buffer output's capacitance).
- The impulse sensitivity of every ring node that a device's drain or source sits on comes from 20 kicks of 2 fC in one transient a node, read as the lasting shift of the output crossings against an unkicked run, at 150 time steps a period. Each kick lands at least three periods after the last, at its own phase. The first and output stages of the p half are kicked. The second stage stands for the first shifted by two thirds of a period, and the n half for the p half shifted by half a period.
- The check kicks (a negative kick on phase1_p for linearity, and phase2_p and phase1_n against their stand-ins for symmetry) run at tt in CI. At ss and ff they run only in `make jitter-checks`, outside CI.
- Each ring device's channel noise comes from .noise at 24 bias points of the cycle, with a copy of the device held at its terminal voltages. White noise and the flicker coefficient are read over 10 kHz to 100 MHz.
- The control path is the filter buffer, R1, C1, C2 and the idle pumps at the calibrated code, and v_to_i with the bias block. It is referred to the ring's fractional frequency through the starve gains taken from the kicks and the devices' gm.
- The clock buffer's edge noise comes from kicks on its switching nodes and its output.

The calculation is `karvel.jitter`, with its tests. It splits every source into its flicker and white parts, shapes it by the tracking loop, and gives the period jitter, the cycle-to-cycle jitter, the jitter accumulated over 2, 5, 10 and 50 periods against the average period of the 200 periods centred on them, and the long-term time error against an ideal clock. Row control_noise takes the control path's period jitter at 400 MHz. Note that the bench builds its tracking loop from the pumps' DC currents, while the model's linear analysis takes the PFD and pumps' charge per unit phase from the transient tables (see Closed loop), so the tracking bandwidth printed here is not the figure of row tracking_bandwidth.

| figure (bench jitter, extracted ring with schematic v_to_i, bias and clock buffer, estimate, CI of a63cd38) | N | tt | ss | ff |
|---|---|---|---|---|
| lock point, band, trim, control (V), local g (1/V) | 8 | 4, 5, 0.878, 0.307 | 7, 5, 0.838, 0.239 | 1, 3, 0.943, 0.384 |
| lock point, band, trim, control (V), local g (1/V) | 16 | 13, 6, 0.921, 0.271 | 15, 7, 0.858, 0.203 | 11, 5, 0.926, 0.371 |
| pump code from window P, tracking bandwidth (kHz), phase margin (degrees) | 8 | 7, 6.39, 52.9 | 8, 6.68, 60.8 | 7, 7.14, 48.1 |
| pump code from window P, tracking bandwidth (kHz), phase margin (degrees) | 16 | 8, 6.43, 53.2 | 9, 6.43, 60.0 | 7, 6.98, 47.4 |
| period jitter at 400 MHz (ps rms) | 8 | 1.68 | 1.54 | 1.92 |
| period jitter at 800 MHz (ps rms) | 16 | 0.858 | 0.792 | 1.01 |
| by source at 400 MHz, ring, filter and pumps, bias and v_to_i, clock buffer (ps rms) | 8 | 0.445, 0.0742, 1.58, 0.348 | 0.522, 0.0610, 1.32, 0.605 | 0.394, 0.0897, 1.84, 0.365 |
| by source at 800 MHz, ring, filter and pumps, bias and v_to_i, clock buffer (ps rms) | 16 | 0.289, 0.0326, 0.746, 0.309 | 0.335, 0.0259, 0.572, 0.432 | 0.262, 0.0435, 0.940, 0.263 |
| flicker and white shares of the variance at 400 MHz, by source (%) | 8 | 1.40 and 5.61, 0.0919 and 0.103, 40.8 and 47.7, 0 and 4.28 | 1.39 and 10.1, 0.0653 and 0.0914, 28.0 and 45.0, 0 and 15.4 | 1.16 and 3.06, 0.114 and 0.104, 46.2 and 45.7, 0 and 3.60 |
| flicker and white shares of the variance at 800 MHz, by source (%) | 16 | 1.36 and 9.97, 0.0680 and 0.0766, 32.2 and 43.4, 0 and 12.9 | 1.61 and 16.3, 0.0446 and 0.0622, 18.5 and 33.7, 0 and 29.7 | 1.13 and 5.59, 0.0965 and 0.0884, 40.3 and 46.0, 0 and 6.76 |
| cycle-to-cycle jitter (ps rms) | 8 | 1.50 | 1.63 | 1.69 |
| cycle-to-cycle jitter (ps rms) | 16 | 0.822 | 0.946 | 0.851 |
| accumulated over 2, 5, 10 and 50 periods (ps rms) | 8 | 2.50, 4.87, 7.81, 20.5 | 2.27, 4.34, 6.86, 17.3 | 2.79, 5.44, 8.79, 23.5 |
| accumulated over 2, 5, 10 and 50 periods (ps rms) | 16 | 1.28, 2.55, 4.13, 10.6 | 1.12, 2.16, 3.47, 8.60 | 1.51, 3.05, 4.93, 12.8 |
| long-term time error (ns rms) | 8 | 5.40 | 4.10 | 5.81 |
| long-term time error (ns rms) | 16 | 4.77 | 3.63 | 5.77 |
| ring's phase-noise constant c (s) | 8, 16 | 6.35e-17, 5.88e-17 | 9.57e-17, 8.19e-17 | 4.52e-17, 4.58e-17 |
| check kicks, linearity, symmetry of phase2_p and phase1_n (%, rms difference) | 8, 16 | 5.26, 12.0, 7.13 at N = 8 and 4.58, 7.52, 4.15 at N = 16 | not run (`make jitter-checks`) | not run (`make jitter-checks`) |

The ring itself is quiet. The noise of the bias block and v_to_i enters the ring's current directly, so the loop removes it only below the tracking bandwidth and the phase noise peaks near that bandwidth. About half of v_to_i's variance is white noise integrated up to the starve nodes' pole, which gate area cannot lower. v_to_i therefore takes the gates of its constant-gm share, falling share and reference sink (M13, M37 and M67) through 10 kHz RC filters. lvt switches short the filters for about 1 µs after the bias starts, so that cold start and relock keep their time. Its starve_n side runs at three times its current at the same L, with a 1 pF capacitor that keeps starve_n's pole near 70 MHz. The filters came in two steps and the starve_n current in a third, and row control_noise is still missed after these three attempts. It is pending (see Not signed off, and Design failures, Jitter bench).

![Phase noise by source](doc/phase_noise.png)

### Closed loop

The loop filter's zero resistor is two segments in series, R1 (8.5 kΩ) and R2 (12.7 kΩ), and an lvt transmission gate shorts R2 in tracking. R is therefore about 21.2 kΩ in acquisition and 8.7 kΩ in tracking. The two segments were 10.6 and 10.4 kΩ before. Once the model took the PFD and pumps' charge from transient tables, the ratio of acquisition to tracking bandwidth fell to about 44, and one pump code step (codes 5 to 7) could no longer keep acquisition above 350 kHz and tracking below 10 kHz at every corner. Window P counts across R1 alone, so the shorter R1 raises the codes by about 1.25 (6 to 8 over the corners in the model, CI of a63cd38) while tracking stays where the calibration puts it, and acquisition rises by the same factor with its zero unmoved. The calibration constant's reset value (PUMP_CONSTANT_RESET in the register block) went from 705 to 660 with it. A longer R2 alone was tried first and slowed the settling tail (Design failures, Model bench).

The pair that shorts R2 carries full-size dummies (M21 and M22). Each is a copy of its switch with drain and source on the control node, and turns off on the edge that turns its switch on, so the step to tracking puts no net channel or overlap charge on control. Half-size dummies would not do, because the whole charge of each switch ends on the joined middle and control node.

Bench `loop` runs the specification's split at every corner on a pool of four one-thread workers, with device bypass off. Both step runs are at N = 8 (400 MHz). The settling run, the ten-cycle lock runs and the step to tracking are at N = 16 (800 MHz). The runs with the ring on transistors take 50 time steps a ring period at most. The settling run has no ring edges, and takes steps of up to 100 ps with ngspice's truncation-error factor trtol at 1, which kept its phase errors within 6 ps of a 25 ps run at reltol 1e-4 and trtol 1 at every edge at tt, on about a third of the time points (Design failures, Loop bench).

- The characterisation runs four decks at a time, once a corner for the loop and model benches together: the first of them to reach it runs the decks, and the other reads its parameters, keyed by the corner, the netlist and every source the decks and parameters come from (`characterise_here` says which). The PFD and both pumps run together by transient and give the charge of each comparison at codes 4, 8 and 16, in both modes, at three held voltages and at phase errors from ±20 ps to ±1 ns. The ring runs with the divider's input stages as its load, with points 60 mV either side of mid-control. The filter deck runs as DC sweeps in which each point starts from the last. A deck whose operating point fell back to a transient fails.
- The ring block then runs at the band and trim of the N = 8 and N = 16 presets with every load it has in the core (the whole divider counting, the gated clock buffer, the pad-driver input and the wire estimates), at its lock point and 60 mV either side. The model takes these points in place of its table there. This is the model from block benches alone.
- The preset takes the band and trim whose frequency at mid-control lies nearest the target, where the start-up search ends, and the pump code whose acquisition crossover lies nearest 500 kHz. Secant steps on the whole open core bring the ring within 1e-4 of the target with exactly the loads of the closed loop.
- The settling run (N = 16) runs 4.5 µs from a phase error of 2.2 ns with v_to_i, ring and divider behavioural, and the bias, PFD, three pumps, filter buffer, loop filter and clock buffer on transistors. The stand-in ring follows the model's ring at the preset band and trim, the control input's capacitance comes from an AC deck of v_to_i with the bias and ring, and the stand-in divider takes its delay and release offset from the characterisation. The run starts at the model's own lock point. It gives `lock_phase_ps` over the last 20 reference cycles (rows lock_typical and lock), the times to 100 ps and 50 ps, the drift over the last 20 cycles, a stall count (flat stretches with a non-zero error) and the model's difference from the run.
- The step runs (N = 8) are two 1.5 µs runs of the whole core on transistors from the open core's preset, a 2.2 ns phase step and a 0.2% reference frequency step with the first edges aligned.
- The ten-cycle lock runs (N = 16) run the whole core on transistors from the N = 16 open-core preset, with C1, the buffer's output and the phase error offset as the model holds them once settled from its own lock point. They start 250 ps late and 250 ps early, and give the count against 10 N (row lock_count) and the sign of C1's correction (row correction_sign). The proportional pump's charge at their first comparisons is printed beside the model's charge table as a check, and nothing is fitted from it.
- The step to tracking (N = 16) runs the whole core on transistors from the same lock state. acquire falls on a rising reference edge after the sequencer's pin delay (the kit's flip-flop clock-to-output at the corner), the pump code stays, fire is high one reference cycle in 16 from 14.5 periods after the step, and spread stays off. Row tracking_step holds the largest distance by which the phase error at any of the 16 edges after the step lies outside the range it spans over the 4 edges up to and including the step's edge.

Rows phase_step_agreement and frequency_step_agreement give the largest difference, over the reference edges of a step run, between the phase error of the model and that of the transistor core started from the same preset, as a share of the transistors' largest phase error. The model is the one from block benches alone, and nothing in it comes from the bench's transistor runs. Two diagnostics are printed beside each row and feed none: the model with its ring fitted to the open runs (slope and frequency at the preset), and the model with the pumps' DC currents in place of the charge tables.

| figure (bench loop, CI of a63cd38, the settling run with v_to_i, ring and divider behavioural and the other runs on the extracted ring and schematic blocks) | N | tt | ss | ff |
|---|---|---|---|---|
| preset band, trim, pump code, control (V) | 8 | 5, 1, 8, 0.8856 | 7, 5, 9, 0.8429 | 1, 3, 7, 0.9436 |
| preset band, trim, pump code, control (V) | 16 | 13, 6, 8, 0.9225 | 15, 7, 10, 0.8577 | 11, 5, 7, 0.9280 |
| model's ring at the preset against the open core (ppm), model's Kv against the open runs' (MHz/V) | 8 | -159, 131.7 against 130.9 | -21, 93.9 against 94.3 | -82, 154.8 against 153.0 |
| settling run, time to 100 ps and to 50 ps (µs) | 16 | 3.16, 3.70 | 3.22, 4.06 | 2.86, 3.18 |
| settling run, drift over the last 20 cycles (ps), stalls | 16 | 14.4, 0 | 12.8, 0 | 3.18, 0 |
| settling run, model against the run (%) | 16 | 1.2 | 1.6 | 0.9 |
| step runs, diagnostic with the ring fitted to the open runs (phase, frequency, %) | 8 | 1.6, 3.6 | 2.6, 4.5 | 2.4, 5.6 |
| step runs, diagnostic with the pumps' DC currents (phase, frequency, %) | 8 | 7.5, 39.9 | 6.3, 29.6 | 7.5, 24.6 |
| ten-cycle runs, counts late and early, C1's correction against the model's (mV) | 16 | 160 and 160, 0.242 against 0.244 | 160 and 160, 0.284 against 0.283 | 160 and 160, 0.242 against 0.232 |
| ten-cycle runs, charge slope at the first comparison, transistors against the tables (µA) | 16 | 9.56 against 9.50 | 12.00 against 12.06 | 8.65 against 8.62 |
| step to tracking, range over the 4 edges before the step, signed jump after it (ps) | 16 | 4.5, 13.0 | 0.8, 29.8 | 0.7, 6.0 |
| wall time of the corner in CI (minutes) | 8, 16 | 41.4 | 37.2 | 42.5 |

The lock plots below are redrawn with `make plots` from the CI run. They show the settling run at N = 16 and both step runs at N = 8, each beside the model from the same start.

![Loop bench at tt](doc/lock_tt.png)
![Loop bench at ss](doc/lock_ss.png)
![Loop bench at ff](doc/lock_ff.png)

`make loop-full` runs the whole core on transistors at N = 16 from the open core's preset and a 2.2 ns start for 4.5 µs, and compares the model with the run as the step rows do. It is a recorded run outside CI, configured in `benches/records.toml`. Its last record (commit 2a63a3f, schematic ring) predates the drawn ring and the charge tables, and it has not been run on the present design.

### Model and controller

The model (`model/karvel`) advances the analog core one reference edge at a time in numba, with the block tables measured at the corner by the block characterisation (`benches/characterise.py`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`), the same characterisation that bench loop runs. The PFD and pumps deliver the charge of the transient tables at each comparison, and the linear analysis behind the bandwidth and phase-margin rows takes their charge per unit phase across ±50 ps. The model's ring comes from the extracted ring's characterisation at the corner, loaded by the divider's input stages.

Window P sets the pump code from the forced proportional pump's DC current, which cannot see the PFD and pumps' small-signal gain of 1.3 to 1.5 times that current (Design failures, Model bench). The calibration constant's reset value carries that gain, centred over the corners.

Bench `model` characterises the blocks at the corner, then runs the RTL sequencer against the model through cocotb and Icarus in two processes: cold start and spread at every N, targets at the top and bottom of a band's control range at N = 8 and 16, and relock after standbys of 10 µs and 1 s, the long one with the corner's leakage at 125 °C. The bandwidths and phase margin come from the linear analysis at the codes the sequencer chose.

The modulation DAC and the calibration leg share one unit current, so calibration sets the spread through their ratio and window B's count. That current is the sum of the constant-gm current, a Vgs over R share that falls with temperature and a share that follows C1 about mid-supply, less a share set by the difference of a regular and an lvt PMOS threshold over R. The ring's gain at the lock point falls as the die warms and also as the lock point rises, and the lock point moves with the ring's drift, down when hot at ss and up at ff. At a fixed control the gain also falls by more at ff than at ss. The unit current rises with temperature and with the lock point, and the threshold share makes its rise smaller at ss and larger at ff, so the spread set at calibration holds from -40 to 125 °C. The share that follows C1 reads a slow copy of it, joined to the buffer while the DAC is off and moved by a follower of a few nA with a time constant of 0.39, 0.59 and 0.34 ms at tt, ss and ff while the DAC runs (characterisation, CI of 975497d), so the triangle does not move the current. The model takes the DAC's current over C1 and the copy's time constant from the characterisation.

Bench spread_drift (project row spread_drift) characterises the ring and the modulation pump at -40 and 125 °C beside the corner's own decks, starts cold at one end, holds band, trim, pump code and modulation code through OVERRIDE, relocks at the other end and measures the spread at ±0.5% over ten triangle periods, at every N from 8 to 16 both ways. The ring's table at the other temperature takes the trim steps of the corner's, which is not close enough when the codes are held across temperature, so the bench then runs the ring at each held band and trim at both ends, about both lock points and the preset, and runs every case again on those curves; where a cold start then chooses another band or trim, that one is run too, up to three rounds.

| figure (bench model and bench spread_drift, model, CI of 975497d) | tt | ss | ff |
|---|---|---|---|
| cold start, fastest to slowest of 13 cases (µs) | 11.2 to 17.4 | 11.3 to 17.5 | 11.2 to 17.9 |
| relock after standbys of 10 µs and 1 s (µs) | 3.98 to 4.08 | 4.06 to 4.30 | 3.94 to 4.00 |
| spread error over 13 cases (%) | 0.970 to 4.39 | 0.745 to 4.31 | 0.192 to 5.67 |
| pump codes, modulation codes at ±0.5% chosen | 7, 84 to 91 | 7 and 8, 120 to 133 | 6 and 7, 58 to 65 |
| spread error with the codes of the other temperature end (%, every N, -40 to 125 °C, then 125 to -40 °C) | -2.75 to +0.81, -7.30 to +2.15 | -0.75 to +3.72, -5.97 to +2.08 | -3.84 to +1.96, -6.99 to +8.41 |

![Spread spectrum, model at tt](doc/spectrum_tt.png)

Bench `logic` runs karvel_control in Icarus around the model with the typical parameters (`model/karvel/data/tt.json`, generated by `make parameters`): cold start at every N, a target at a band edge, calibrations that cannot succeed, loss of lock, standby and relock, spread enable, disable and depth change, a write of N, bad register accesses and the count gate's delay swept over one ring period. An Icarus reset test checks that every output is known during and after reset, and Yosys maps the RTL onto sky130_fd_sc_hd. Its figures are rows logic_bench and logic_reset.

### CPU time

CPU time of one-thread ngspice and Python, in minutes. The command benches count their own child processes and print it a corner at a time, and loop, jitter and model print it by part. The budgets are the plan's, for a corner measured alone, while in CI the runs share 8 cores.

| bench | budget | tt | ss | ff | run |
|---|---|---|---|---|---|
| loop (characterisation, preset, ring at the lock point, settling, steps, lock, tracking) | 90, longest chain under 30 wall minutes | 47.8 (5.70, 7.48, 1.82, 3.66, 17.3, 6.49, 5.34) | 40.4 (model bench's, 5.34, 1.53, 3.88, 18.7, 6.22, 4.72) | 57.0 (6.75, 5.02, 1.76, 4.18, 25.5, 7.91, 5.89) | CI of a63cd38 |
| jitter (kicks, search, devices, loop and calibration decks, control path) | 30 | 18.4 (14.0, 1.54, 1.90, 0.307 and 0.0529, 0.215) | 13.6 (9.38, 1.41, 1.95, 0.273 and 0.0460, 0.202) | 17.0 (11.4, 2.11, 2.65, 0.255 and 0.0491, 0.217) | CI of a63cd38 |
| model (characterisation, cosimulation) | 15 | 1.58 (loop bench's, 1.51) | 6.39 (4.78, 1.53) | 1.38 (loop bench's, 1.31) | CI of a63cd38 |
| ring | 12 | 5.52 | 4.25 | 6.50 | CI of a63cd38 |
| divider | | 2.86 | 2.64 | 2.68 | CI of a63cd38 |
| ring_alone (signoff/ring.toml) | | 0.52 | 0.45 | 0.55 | CI of a63cd38 |
| ring_alone_currents | | not printed | not printed | not printed | CI of a63cd38 |
| logic | | 0.50 | | | CI of a63cd38, no corner |
| pump_charge, 10 mismatch samples | 20 | not printed | | | CI of a63cd38 |
| pump, pfd, filter_buffer, modulation_charge, c1_leakage | | not printed | not printed | not printed | CI of a63cd38 |
| spread_drift (characterisation at the corner and at -40 and 125 °C; the ring at the held codes and the cosimulation) | | 27.8 (16.5, 11.3) | 23.0 (10.6, 12.3) | 25.1 (15.6, 9.45) | CI of 975497d |
| outbuf, 30 mismatch samples at ss | | | 0.71 to 0.97 a sample, 26.0 in all | | CI of e529226 |
| power (characterisation, flow, power decks) | | 63.0 (7.75, 41.3, 10.2) | | | CI of e529226 |

The loop and model benches share one characterisation a corner. The first of the two to reach it runs its decks, so its CPU falls in that bench's row (the loop's at tt and ff, the model's at ss in this run) and the other row reads the bench that ran it. Bench ring_alone_currents prints no CPU time, and the deck benches print only ngspice's analysis and elapsed times, so their cells read not printed. By ngspice's own count the pump_charge samples took 2.3 to 4.6 wall minutes each, 35.5 in all.

Every bench starts ngspice through a machine-wide pool of one-thread slots, one a core (benches/slots.py), so the 8 benches that signoff runs at once keep to about 8 simulations between them, where the CI of 9c748cc ran 20 to 32. signoff starts the runs in the order of the locked rows that need them, which start the closed loop first, then jitter, model and ring. Inside the loop, jitter and ring benches and the characterisation, four one-thread workers run what does not depend on each other, and the decks save only the nodes they read. The jitter bench's check kicks at ss and ff run outside CI as a recorded make target, and bench spread_drift runs the drift cases at every N in CI. Bench pump_charge integrates with Gear at a largest step of 500 ps between pulses. No bench has been measured alone on an idle machine. The jitter, ring and divider benches, whose decks are unchanged since, took 3.2 to 4.2 times as much CPU in the CI of 9c748cc, which ran on another machine with up to four times the processes a core, so CPU figures from different runs compare only roughly (Design failures, CI).

## Not signed off

Only SIGNOFF PASS is signed off. The drawn ring's own configuration (`signoff/ring.toml`) ends SIGNOFF PASS. Karvel as a whole is not signed off: its configuration ends SIGNOFF OPEN at best, with every open item in `signoff/pending`. What is open:

- Row control_noise is missed at tt and ff, with 1.57, 1.30 and 1.82 ps at tt, ss and ff against 1.4 ps at 400 MHz (bench jitter on the extracted ring, CI of e529226), after three attempts in v_to_i (finding 26 of the design review). Meeting it at every corner by the same means needs the starve_p side at twice its current too, about 0.2 mW over the plan's 2.3 mW for ring and v_to_i. Row period_jitter is met in the same run, with 1.96 ps at worst (ff, 400 MHz).
- Plan figures of the ring that are missed: local g (0.200 to 0.395 against 0.2 to 0.3, above 0.3 at tt and ff) and drift at ss (2.30% against 2%), from the ring bench on the extracted ring in the CI of a63cd38. The lock point's offset from mid-control after the search is 0.996% at worst (ff) in that run, just inside the plan's 1%.
- Other plan figures that are missed: the control triangle against C1's (-2.34 to -3.00% against 0.5% at code 128, bench modulation_charge on the schematic in the CI of e529226) and the slew's resolution (-0.14 to +0.08% against 0.1%, bench logic, model at tt, on commit e529226).
- Under mismatch the top band can fall short of 800 MHz: at ss, 1.71 V and -40 °C one of 30 mismatch samples tops out at 794 MHz, so N = 16 cannot lock on such a part (open item range_mismatch). Row range_high is met at every corner without mismatch. The same sample needs 1.227 V of control at ss, 17 mV above the usable range (bench outbuf on the extracted ring, commits e3d9658 and 32f4444).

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
| `make parameters` | runs the model bench at tt and writes `model/karvel/data/tt.json` (generated, used by the logic bench) |
| `make logic` | the logic bench alone |
| `make loop-full CORNER=tt` | bench loop_full of `benches/records.toml`, the whole core on transistors at N = 16 from a 2.2 ns start for 4.5 µs, against the model (recorded outside CI, time-out 150 minutes, and `CORNER=tt,ss,ff` runs all three at once) |
| `make jitter-checks` | bench jitter_checks of `benches/records.toml`, the jitter bench's linearity and symmetry kicks at ss and ff (`CHECK_CORNER`), which CI runs at tt only (recorded outside CI) |
| `make plots` | the figures in `doc/` from the last `make signoff` |

A single bench can be run while designing, for example `signoff sim signoff/karvel.toml ring --corner ss`, and the drawn ring's checks with `signoff run signoff/ring.toml`.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one xschem schematic a leaf block, and `karvel_analog.spice`, the hand-written level above them |
| rtl/ | karvel_control: sequencer, counter, divider of the reference, triangle, synchronizer and APB registers |
| benches/ | ngspice decks of the blocks, the command benches (`ring.py`, `ring_alone.py`, `divider.py`, `jitter.py`, `model_bench.py`, `loop.py`, `logic.py`), the block characterisation for the model, the cocotb harness, the loop's behavioural stand-ins, and `records.toml`, the recorded runs outside CI |
| model/ | the Python package `karvel`: the edge-by-edge loop model, its linear analysis, and the edge, settling, swing, spread, spectral-peak and period-jitter measurements |
| layout/ | the ring's layout script for Magic and the script that renders its picture |
| signoff/ | the sign-off configurations (the whole IP, and the drawn ring alone), the locked limits and the pending list |
| doc/ | datasheet, design review table, failure log, plots and the layout picture |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults in tests/faults |

Netlists, the GDS, extractions, simulation output and waveforms are built into `build/` and never committed.
