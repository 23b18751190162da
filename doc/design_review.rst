Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases through it and reported the faults below, each with its failing case. The plan was fixed before any circuit was drawn, and no limit was eased. A second reading of the plan added cases S1 to S5, the review of the first transistor loop added findings 13 to 25, and a third review, of the drawn ring and the model over corners, added findings 26 to 33.

The last column names the bench, corner and row that cover each case, and says whether a figure comes from the schematic or from the model fitted to the schematic at that corner. The ring is drawn, and every bench that holds it simulates its extracted netlist (capacitance only). Model figures come from the model bench at tt, ss and ff in the CI run on the final schematics (`.ci/run` on a clean clone of commit 2a63a3f), except where a line names an earlier run. Findings 10, 18, 19 and 24 give the figures of the CI run of commit 2ef04ff on the extracted ring. Findings 26 to 33 give the figures of single-bench runs made while their fixes were built, each named in its line, because the CI run at the end of this work had not been made when they were written. "Not yet" names what is still missing.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pump code set from the capacitor step alone, so both bandwidths follow R1 x C1. At ss and 125 C tracking lands at 10.8 to 11.1 kHz (row 6 to 10 kHz) and acquisition reaches 658 kHz at ff and -40 C.
     - high
     - Window P forces pump_proportional on through R1, which measures Kv x Ip1 x R1, and pump_code is set from it.
     - Model rows tracking_bandwidth and acquisition_bandwidth are met on the model bench at tt, ss and ff, with the codes the sequencer RTL chose. Tracking is 8.29 to 9.51 kHz and acquisition 403 to 479 kHz over nine N and four band-edge targets (model). With the planted tracking mirror slip (tests/faults/model_tracking_mirror.patch) tracking read 14.0 to 16.7 kHz at every corner on the ring before its final cut, and the row failed.
   * - 2
     - A switched 15 pF tracking C2 puts a pole at 403 kHz and takes 10.7% off the triangle's peak-to-peak.
     - high
     - C2 stays 3.8 pF in both modes, and tracking shorts one R1 segment, so the pole sits at 4 MHz.
     - The loop_filter schematic has no switch on C2. Model rows spread_accuracy and spectral_peak are met on the model bench at tt, ss and ff, with a spread error of at most 2.91% and a peak of 15.64 to 15.94 dB (model).
   * - 3
     - A linear +-0.5% triangle gives 15.7 dB in a 100 kHz bandwidth, and only 15.2 dB at -10% depth. No reshaped profile reached 17 dB.
     - medium
     - Calibration aims at the setting, and 17 dB stays a stretch row.
     - Model row spectral_peak is met on the model bench at N = 16 and +-0.5%, with 15.94 dB at tt, 15.76 dB at ss and 15.64 dB at ff (model). The stretch row spectral_peak_stretch is missed at every corner, as the case predicts.
   * - 4
     - Acquisition started up to 12.6% off target, and phase left at the mode step grows about 60-fold in tracking.
     - high
     - A signed slew after window B starts acquisition within 0.5%. The divider reset is released on a reference edge, and the step waits until the model shows under 50 ps.
     - Model rows cold_start and relock are met on the model bench at tt, ss and ff, with cold start in 11.2 to 17.9 us and relock in 3.9 to 4.2 us (model). On the ring before its final cut, acquisition started -0.13 to +0.14% off target, and the phase at the step to tracking was 0.1 to 39.0 ps, worst at ss. The logic bench's case cold_start_every_ratio passes at tt (model). Not yet: the model's phase swing after the step.
   * - 5
     - A one-sided band search keeps a band up to one step away. At ss, 125 C and N = 15 the control rails with no calibration failure.
     - high
     - The neighbour band is counted and the nearer kept. Bands are at least 14% wide with centres at most 12% apart. Loss of lock reruns the cold sequence.
     - Model row cold_start is met on the model bench at tt, ss and ff at every N and at targets moved to both ends of the control range (model). The logic bench's case band_edge checks that the nearer band is kept and passes at tt (model). Ring rows range_low, range_high and band_overlap are met on the ring bench at tt, ss and ff and at both crossings, with an overlap of at least 4.6% and a largest band step of 11.1% at mid-control (schematic).
   * - 6
     - Disabling +-0.5% spread at a triangle peak leaves C1 25 mV off, and the 9.5 nA integral pump needs milliseconds to remove it.
     - high
     - Enable, disable and depth changes ramp the amplitude over 16 triangle periods. A write of N reruns the cold sequence.
     - The logic bench's cases spread_ramp (enable, depth change and disable with lock held) and ratio_write pass at tt (model). Not yet: the model's phase excursion during a ramp.
   * - 7
     - The 30 uA calibration leg, steered to the dump node outside its window, moves the buffer's output by a different amount in each window, so the spread comes out 17% low at ss.
     - medium
     - The calibration leg is switched off outside its window.
     - On the modulation bench at tt, ss and ff the leg carries at most 0.0004, 0.023 and 0.0005 nA with calibrate low (schematic). Model row spread_accuracy is met at ss with 0.48 to 2.87% (model).
   * - 8
     - At 125 C C1 leaks about 50 pA and drifts 0.67 V in a one-second standby.
     - medium
     - On standby exit the controller counts once and slews C1 to the count stored at entry before it acquires.
     - Model row relock is met on the model bench at tt, ss and ff, with 3.90 to 4.22 us after a 1 s standby at the corner's 125 C leakage and after a 10 us standby (model). On the ring before its final cut C1 was at 0.15 to 0.18 V at exit from the long one. The exit runs the sequence of finding 23. The logic bench's case standby_relock passes at tt (model).
   * - 9
     - Switch charge of about 130 aC a switch, 10 to 30% unbalanced, swamps the 2 aC that the integral pump moves in a tracking cycle.
     - high
     - Tracking uses one R1 segment, so Ip2 is 9.5 nA and the budget 20 aC a cycle. Dummy switches cancel channel charge. Above 20 aC the integral pump fires one cycle in 16.
     - Row pump_charge_mismatch is met on the pump_charge bench at tt, with a worst of 10.62 aC over 10 mismatch samples at 0.5 V, vdd/2 and vdd - 0.5 V (schematic). Without mismatch the same bench gives at most 5.72, 7.37 and 5.39 aC at tt, ss and ff.
   * - 10
     - Jitter was budgeted at 800 MHz only. The same ring gives 5.0 ps at 400 MHz and 5.4 ps with buffer and control path.
     - medium
     - Jitter is budgeted and benched at 400 and 800 MHz, with the ring's phase-noise constant under 6.4e-15 s.
     - Row period_jitter is met on the jitter bench at tt, ss and ff on the extracted ring, with 3.33, 2.87 and 3.71 ps at 400 MHz and 1.56, 1.34 and 1.88 ps at 800 MHz (estimate from kicks and .noise, CI run). The ring's c is 4.0e-17 to 9.4e-17 s, far under 6.4e-15 s. The bias block and v_to_i set 84 to 98% of the variance, white and flicker noise together, which finding 26 takes up.
   * - 11
     - A 20 MHz buffer into a 15 pF segment needed 0.46 mW against 0.4 mW for all small blocks.
     - low
     - With C2 at 3.8 pF the buffer is set by Gm (at least 0.5 mS) within 0.2 mW.
     - Row buffer_gm is met on the filter_buffer bench at tt, ss and ff, with a smallest Gm over the usable range of 0.706, 0.684 and 0.745 mS at 0.197, 0.187 and 0.212 mW (single-bench runs, commit b34925f, schematic). Row buffer_gm_hot_low holds 0.675 mS at ff, 125 C and 1.71 V (finding 29). Not yet: power row.
   * - 12
     - The output clock ran ungated, so the DDR CK path saw up to 1.9 times the target frequency during start-up.
     - medium
     - clock_buffer has a glitch-free enable, released by the lock flag and a register bit.
     - On the clock_buffer bench at tt, ss and ff with the enable toggled, the shortest pulse is 609 to 618 ps and the output while disabled stays under 8 uV (schematic). The logic bench's case cold_start_every_ratio checks that no output enable and no output clock come before the lock flag, and passes at tt (model).

Second reading
--------------

A second reading of the plan, before any circuit was drawn, added five cases. They are numbered S1 to S5 to keep them apart from the findings of the loop review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen at one temperature has about 0.6% of control range left after spread, and the ring's fixed current follows supply and temperature, since v_to_i has no bias input. A start at -40 C and a warm-up to 125 C can then run out of range and drop lock.
     - high
     - Taken up by finding 19, whose fix replaces the one first planned here.
     - ring_tuning on the first ring at tt, -40 C and 125 C gave about -1000 ppm/C, so the case held and was worse than estimated (schematic). Row band_hold is now met on the second ring at every corner, as under finding 19.
   * - S2
     - Spread set at calibration drifts, because Imod follows the constant-gm bias over temperature.
     - high
     - Constant-gm, Vgs/R and slow C1 shares, less a PMOS threshold-difference share.
     - Row spread_drift, every N, both directions: 8.41% at worst (model).
   * - S3
     - A ramp that starts with a full 256-cycle half period and updates amplitude every period leaves net charge on C1, which the 9.5 nA integral pump cannot remove during the ramp.
     - high
     - The triangle starts and ends with a 128-cycle half-length segment, and the amplitude changes only where the triangle crosses its centre.
     - The logic bench's case spread_ramp passes at tt (model). It checks 128-cycle first and last segments, amplitude changes only at the rising centre crossing in 16 steps, and lock held. Copies of the RTL without the half-length first segment, or with the amplitude changed at the peak, failed 9 and 12 checks.
   * - S4
     - An exact count of 1024 for the lock flag can fail by one edge on a locked loop, when the gate lies close to a ring edge. A retry takes relock to 8.7 us.
     - medium
     - The lock flag accepts a count error of +-1, and loss of lock has its own wider limit that covers spread.
     - The logic bench's case count_gate_delay steps the gate delay over one ring period in quarters at N = 8 and 16 and passes at tt (model). Loss of lock is flagged above N / 2 + 2 counts (about 1%).
   * - S5
     - The buffer's offset and the steering nodes' capacitance move charge into C1 every cycle in lock. At 15 mV and 5 fF this is 150 aC, against 20 aC allowed. Measured on the first-cut pump: 3.4 to 87 aC over 10 mismatch samples.
     - high
     - The integral pump fires one reference cycle in 16 at 16 times the current (input fire, gated ahead of the switches), and a cascode isolates its steering nodes. The worst of 10 samples was then 3.0 aC at one held voltage.
     - Row pump_charge_mismatch is met on the pump_charge bench at tt, with a worst of 10.62 aC at vdd - 0.5 V over 10 mismatch samples and three held voltages on the present pump (schematic). The model bench carries the row's 20 aC bound, the worst the row allows, into its spread-on runs in place of the measured value.

Reviews of the transistor loop and the drawn ring
-------------------------------------------------

The first loop locked at tt (65.6 ps over its last 20 cycles from a 2.05 ns start) and at ff (5.8 ps), and could not be preset at ss. It was reviewed by reading every schematic and bench, by running each block bench at ss and ff and the ring at the crossings (ss at -40 C, ff at 125 C and 1.71 V), and by short decks run through ``signoff sim``. The revised plan was then worked through by arithmetic, which gave findings 21 to 24. Finding 25 came from the waveform of the lock run in a clean-clone CI run and was checked with two open-loop runs of the core. The plan carries every fix to 25, and no limit was eased. Findings 26 to 33 came from the third review, of the drawn ring and the model, which read a clean-clone CI run, the netlists, the benches, the jitter calculation and CI's scheduling side by side. The plan carries their fixes too, and no limit was eased. The fix of 28 is not made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Two switches joined C1 to nodes near a rail when off, the calibration leg's switch and the preset gate. With the pumps idle in tracking, 0.05 nA flowed into C1 at tt, 3.8 to 5.9 nA at ss and 125 C, and 76 to 198 nA at ff, 125 C and 1.71 V, against a 9.5 nA tracking pump and a 0.1 nA budget. At ss that is 12 ns of static phase, and at ff hot the loop cannot hold.
     - high
     - T-switches whose middle is held at the buffer's output while off. Leakage under 0.3 nA at 125 C at every process.
     - Row c1_leakage is met on the c1_leakage bench at 125 C at tt, ss and ff, with 0.088 nA at every corner, most of it junction leakage of the loop filter (schematic). The first loop filter gave 1.6 nA at ss and 63 nA at ff on the same bench. The planted plain preset switch (tests/faults/c1_plain_switch.patch) reads 33.0 nA at ff and fails the row.
   * - 14
     - In the lower half the DAC sank directly, so the idle PMOS mirror's gate drifted from 0.60 to 1.08 V and had to be pulled back before any up current flowed. Over a triangle period at code 128 this left -76 aC per reference cycle in both chop states, against 20 aC, about 8 ns of static phase in tracking. The DC bench could not see it.
     - high
     - Both currents run all the time, steered between out and dump, and a transient bench integrates the net charge over a whole period in both chop states.
     - Row modulation_charge is met on the modulation_charge bench at tt, ss and ff, with at most 9.89, 7.50 and 10.69 aC per cycle at codes 16, 128 and 255 in both chop states (schematic). Not yet: mismatch samples, so chop's cancellation of DAC mismatch is not measured.
   * - 15
     - Band 8 ran 548.3, 561.8, 574.6 and 603.1 MHz at 0.70, 0.80, 0.90 and 1.15 V, so local g is 0.244 per volt at 0.75 V and the 0.9 to 1.15 V chord that window B sees is 0.194. A target 3.45% below a band's centre then gets a spread about 23% too deep.
     - high
     - The lock point is centred by a fine trim (finding 19), and windows P and B straddle it.
     - Model row spread_accuracy is met on the model bench at tt, ss and ff with targets at both ends of the control range at N = 8 and 16 (model). The worst is 2.91% at tt (it was -4.66% at ss and N = 16 on the ring before its final cut, with the lock point at 0.977 V). The ring bench prints local g at every lock point of the final ring, 0.257 to 0.300 at tt, 0.185 to 0.239 at ss and 0.343 to 0.382 at ff (schematic). Still open: the plan's 0.2 to 0.3 is missed at ss and ff.
   * - 16
     - The calibration leg only sourced (29.5 uA), and nothing sank more than the 1.45 uA DAC. A target below the window's point needed a preset back to mid and then 7.8 us at 1.45 uA, so cold start took about 25 us.
     - high
     - A matched sink leg, T-switched as in finding 13.
     - On the modulation bench at tt, ss and ff the leg's up and down currents are within 1.28, 1.62 and 1.18% of each other over the usable range, and under 0.03 nA while off (schematic). Model rows cold_start and relock are met with signed slews at tt, ss and ff, in 11.1 to 18.3 us and 3.9 to 4.3 us (model).
   * - 17
     - From a 0.5% frequency error the loop stayed above 50 ps for 4.8 us (linear model), against 3.5 us budgeted, and the transistor tail at tt still moved at 4.5 us (-65 ps). The loop bench preset the ring to 0.02%, 25 times closer than calibration would. Relock came to 8.7 us or more.
     - high
     - Slew to 0.1% before acquisition, raise the lock flag in acquisition on the count test, and step to tracking after a wait set by the model. The transistor loop gets a second run from a 0.2% frequency error.
     - Model rows cold_start and relock are met at tt, ss and ff, with the figures under finding 4 (model). The 0.1% aim is not reached, because one cycle of the 30 uA leg moves the frequency about 0.17%. Acquisition starts within 0.14%, and after the 200-cycle wait the phase at the step is at most 39.0 ps (ss). Row frequency_step_agreement is met on the loop bench at tt, ss and ff with 2.9, 4.3 and 4.3%, against the model fitted to the bench's own open and ten-cycle runs (schematic against model). The model as characterised gives 24.3 to 30.3%. The settling run from 2.2 ns reaches 100 ps in 2.34 to 2.74 us and 50 ps in 2.76 to 3.76 us (ring and divider behavioural).
   * - 18
     - Over the usable control range the ring covered 278 to 700 MHz at ss (1.71 V, 125 C) and 463 to 1194 MHz at ff (1.89 V, -40 C), 15% short at the top and 16% high at the bottom, and 399 to 824 MHz at ff, 125 C and 1.71 V. A drawn ring will run slower again.
     - high
     - A second ring with at least 5% to spare at each end at every corner, on wire loads taken from a floorplan sketch.
     - Rows range_low, range_high and band_overlap are met on the ring bench at tt, ss and ff and at both crossings (schematic). The lowest band runs at 241 to 354 MHz at 0.5 V (at most 379 MHz for 5% to spare) and the highest at 949 to 1523 MHz at vdd - 0.5 V (at least 844 MHz), with an overlap of at least 4.6%. On the drawn ring (extracted, CI run) the rows are met at tt, ss and ff, with the lowest band at 261.1, 233.7 and 290.6 MHz and the highest at 1060.9, 850.4 and 1371.2 MHz, and an overlap of at least 5.99%. The top band runs at 0.76 of the bare schematic and 0.90 of the schematic with its wire estimates at ss, so the top end keeps 5.8% there. The crossings have not been run on the extracted ring.
   * - 19
     - At a fixed control, band 14 ran 856.9, 811.0 and 724.6 MHz at -40, 27 and 125 C, about -1000 ppm/C. The first answer of +-2% drift with 3% band overlap also fails, because a target near a band's edge keeps only half the overlap less the search's resolution, and a 4% swing plus 0.5% of spread would need overlaps of about 10.6%.
     - high
     - The fixed ring current rises with temperature as the switching devices slow (drift within +-2%), and a fine trim in 1.2% steps lets the start-up search put the lock point within +-1% of mid-control.
     - Row band_hold is met on the ring bench at tt, ss and ff on the extracted ring in both directions, with a smallest margin of 7.65, 4.33 and 6.67% (CI run, limit 0.5%), and on the schematic at both crossings (2.81% at ff, 125 C and 1.71 V). The lock point lies within 1.0% of mid-control at every N. Still open: the drift from -40 to 125 C is 2.29% at ss on the extracted ring, over the plan's +-2%, because the high bands run fast when hot at ss.
   * - 20
     - The pump bench measured match at 0.9 V only (3.3% at 0.5 V), and the modulation bench was DC only (finding 14). The ring bench reported a chord g, read its top at 1.3 V above the 1.21 V usable at 1.71 V, and could not time rings under 308 MHz. The divider ran N = 8 and 16 only, with a measure at the stop time. The PFD's reset pulse came to 500 ps at ss and 275 ps at ff, outside the 300 to 500 ps first budgeted.
     - medium
     - Every bench sweeps the usable control range at its corner, the divider runs every N at 900 MHz, no measure sits at a stop time, and windows fit the slowest band. The PFD budget is 250 to 550 ps at every corner.
     - The block benches run at tt, ss and ff over 0.5 V to vdd - 0.5 V, and these rows are met (schematic). Pump match is at most 2.55% over every code and held voltage (rows pump_match_acquisition, pump_match_tracking, pump_match_forced, integral_match_acquisition and integral_match_tracking). The PFD pulse is 373, 500 and 293 ps (rows pfd_pulse_long and pfd_pulse_short). Every N from 8 to 16 is exact at 900 MHz (row divider_ratios), and now at 1.1 times the ring's highest frequency (finding 30). The ring bench runs at every corner with local g from a parabola at each lock point, count windows that hold two periods down to 235 MHz, and no measure at a stop time.
   * - 21
     - With both modulation currents running, the idle half's current would flow into the buffer's output, which is R1's foot. It reverses at each apex, so the control voltage would carry a square of 2 x Imod / Gm on top of the triangle (2.9 mV at 1 mS on a 50 mV triangle), +3 to 6% on the spread, which no calibration window sees.
     - medium
     - The modulation pump dumps into its own node, held at C1 by a small follower that drives nothing else.
     - On the modulation_charge bench at tt, ss and ff the control triangle at code 128 is 2.48, 3.03 and 2.11% smaller than C1's, against the plan's 0.5% (schematic). The buffer's gain accounts for 1.2 to 1.3%, and the rest is lag in the R1 x C2 pole and the buffer, neither from the pump. A +-0.72 uA square at R1's foot moves the figure by 1.27 points, so the bench sees the case. Model row spread_accuracy is met (model). Still open: the 0.5% comparison is missed (best 2.11% at ff) and no specification row holds it.
   * - 22
     - Window P through both R1 segments swung +-0.32 V and window B +-0.25 V. A lock point 75 mV inside the range at ss put both windows below 0.5 V, where the ring barely moves, so Imod came out 21 to 54% high and both bandwidths about 1.6 times.
     - high
     - Window P through one segment (+-0.16 V), window B with Tw = 0.4 us (+-0.16 V) and 128-cycle counts, around a lock point centred by the trim.
     - Model rows spread_accuracy, tracking_bandwidth and acquisition_bandwidth are met at tt, ss and ff with targets at both ends of the control range, with the figures under findings 1 and 15 (model). The logic bench's case band_edge checks room for windows P and B at both ends of band 8 and passes at tt (model). The RTL counts round(1024 / N) reference cycles a window, 128 at N = 8 and 64 at N = 16.
   * - 23
     - At 125 C C1 can leak to 0 V during a long standby, where g is about zero, so one count shows the distance to the range's edge, not to the rail. The slew stopped about 0.5 V short, some 10% off in frequency, and relock came to 8.1 to 8.6 us even before that.
     - high
     - Preset C1 to mid-range during the bias step, replay the signed slew stored at entry, then count and trim. About 6.2 us.
     - Model row relock is met on the model bench at tt, ss and ff, with 3.90 to 4.22 us after a 1 s standby at the corner's 125 C leakage and after a 10 us standby (model). The stretch row relock_fast (4 us) is met at ff (4.00 us) and missed at tt (4.06 us) and ss (4.22 us). The logic bench's case standby_relock checks that the stored slew is replayed in full and passes at tt (model).
   * - 24
     - A 2 ns step needs about 2.7 us to fall under 100 ps and 3.7 us under 50 ps. The first loop's 4.5 us cost 34 CPU minutes at tt on one machine and 62 on another, over the 30 minutes a corner after which the specification asks for its split.
     - medium
     - The specification's split serves the lock rows at every corner (a settling run with the ring and divider behavioural and fitted at the corner, then ten reference cycles on transistors alone). The model is compared with two whole transistor loops of 1.5 us each a corner, a phase step and a frequency step, run at once. The full settling run at each corner is a recorded make target.
     - The loop bench runs the split at tt, ss and ff with the extracted ring in the CI run of 2ef04ff, where the settling run gives lock_phase_ps of 20.8, 40.3 and 9.2 ps and the step runs 7.3, 6.7 and 6.2% (phase) and 4.6, 3.1 and 4.3% (frequency). The figures below are those of the schematic ring in the CI run of 2a63a3f. The settling run gives lock_phase_ps of 20.2, 37.4 and 8.3 ps (rows lock_typical and lock, limit 100 ps). In ten reference cycles on transistors alone the prescaler counts exactly 10 N = 160 oscillator cycles (row lock_count), and the loop corrects a 250 ps offset with the right sign (row correction_sign). The step runs give 6.8, 7.5 and 6.2% (row phase_step_agreement) and 3.3, 5.3 and 4.2% (row frequency_step_agreement). With KLU a corner cost 77 to 82 CPU minutes and 54 to 59 wall minutes in CI, against the aim of about 45 wall minutes, and the whole CI run took 76 minutes against about 60 (still open, attempts in the failure log). The full transistor settling run (`make loop-full`, outside CI, 54 to 66 CPU minutes a corner) settles to 27.5, 51.9 and 13.3 ps over its last 20 cycles at tt, ss and ff, against the split's 20.2, 37.4 and 8.3 ps (schematic).
   * - 25
     - In the lock run at tt the phase error stayed flat for 0.3 to 0.6 us at a time and then jumped (-420 ps from 1.0 to 1.4 us), and the ff run stalled alike. The decks ran with device bypass on. In an open core at tt with 75 nA pushed into C1, the control node followed C1 by 0.57 mV instead of 1.13 mV with bypass on. The 65.6 ps of row lock_typical therefore partly measured a numerical stall.
     - high
     - No run in which a slow node steers a fast one uses device bypass (the loop, its split, the step runs, and the ring and buffer benches). The settling run's phase error is read for stalls.
     - Rows lock_typical and lock are met on the loop bench's settling run at tt, ss and ff with bypass off, and its stall check finds no stalled cycle at any corner (schematic). The step runs and the ring bench also run with bypass off.
   * - 26
     - The jitter bench on the extracted ring finds the ring quiet (c of 4.0e-17 to 9.4e-17 s) and the control path loud. The noise of the bias block's NMOS diode, v_to_i's starve_n diode and the mirrors after them enters the ring's current directly and is removed by the loop only below its 9.8 kHz tracking bandwidth. It gives 2.75 to 3.67 ps of period jitter at 400 MHz against the plan's 1.4 ps for the control path, -74.6 dBc/Hz at 1 MHz from 800 MHz against the plan's -84, and a long-term time error of 2.8 to 4.8 ns rms near the tracking bandwidth (linear estimate, no row). The shares the bench printed as flicker were the whole v_to_i source. Split by generator, v_to_i's variance at tt was 30% flicker and 67% white (old design, commit d8f5585, extracted ring, recomputed from that run's files). The noise was shaped by the committed typical loop, not the loop that calibration sets at the corner.
     - medium
     - 10 kHz RC filters (4.8 Mohm res_high_po and MOS capacitance) on the gates of v_to_i's constant-gm share, falling share and reference sink, shorted by lvt switches until a timer fed by an eighth of the bias current runs out about 0.8 to 0.9 us after enable. The starve_n side runs at three times its current at the same L, with a 1 pF capacitor that keeps starve_n's pole at 71 MHz. The plan's larger gate area was not taken. A longer starve_n diode cannot keep the 1:8 mirror into the drawn L 0.6 ring feet, and 10 times the bias core's area slowed start-up to 319 to 745 ns, while the filters leave the bias chain 0.6% of v_to_i's variance (scratch decks, failure log). Bench jitter now shapes the noise by the tracking loop that calibration sets at the corner, and prints cycle-to-cycle jitter, the jitter accumulated over 2, 5, 10 and 50 periods against a 200-cycle average, the long-term time error, and each source's flicker and white shares.
     - Row control_noise is still missed, with 1.58, 1.32 and 1.84 ps at tt, ss and ff (jitter bench in the CI run of 9c748cc, extracted ring with schematic v_to_i and bias), and stays pending after three attempts in the failure log (2.41, 2.12 and 1.53 ps at tt, single-bench runs). Row period_jitter is met with 1.68, 1.54 and 1.92 ps at 400 MHz and 0.86, 0.79 and 1.01 ps at 800 MHz (same run). At 400 MHz cycle-to-cycle jitter is 1.50, 1.63 and 1.69 ps, the jitter accumulated over 50 periods 20.5, 17.3 and 23.5 ps (60.3 ps at tt on the old design), and the long-term time error 5.4, 4.1 and 5.8 ns (same run). The bench builds its tracking loop from the pumps' DC currents, so its tracking bandwidth (6.39, 6.68 and 7.14 kHz at 400 MHz) sits under the model's, which carries the small-signal gain of the charge tables (finding 27). Rows range_low, range_high, band_overlap and band_hold stay met on the ring bench at tt, ss and ff (CI run). Not yet: the power row, which would hold the 0.27 mW that v_to_i draws more at tt.
   * - 27
     - The step rows use a model whose proportional pump gain and standing charge come from the ten-cycle transistor runs and whose ring slope comes from the open-core runs of the same bench. Without those fits the frequency step misses by 19.0, 19.0 and 26.1% at tt, ss and ff (limit 20%), while the phase step agrees better without them. The characterisation takes the pumps as DC currents and the PFD as pulse widths, while the PFD's charge at +-20 ps is 1.15 to 1.22 times its 1 ns slope. The linear analysis behind the bandwidth and phase-margin rows uses the DC tables, so both crossovers would sit 15 to 22% above the model's figures and tracking_bandwidth's 9.3 kHz near its 10 kHz limit.
     - high
     - The characterisation measures the PFD and pumps together by transient, with the feedback edge through a real driver, and reads the charge of each comparison at codes 4, 8 and 16, in both modes, at three held voltages and at phase errors from +-20 ps to +-1 ns. The ring's tables carry points 60 mV either side of mid-control, and the ring at each preset's lock point runs with the core's loads. The engine delivers the measured excess charge after each PFD reset, and the linear analysis takes the charge per unit phase across +-50 ps. The agreement rows are judged on the model from block benches alone, with the fits printed beside them as diagnostics. With the charge tables the model's tracking bandwidth rose to 11.89 to 13.09 kHz at tt, because window P's forced DC current cannot see a small-signal gain 1.3 to 1.5 times the DC current, so the calibration constant's reset value went from 1030 to 705. The ratio of acquisition to tracking bandwidth then fell to about 44, and with codes 5 to 7 acquisition reached 333.8 kHz at ss while tracking reached 9.84 kHz at ff (model bench, model). R1 went from 10.6 to 8.5 kohm and R2 from 10.4 to 12.7 kohm, so acquisition keeps 21.2 kohm, and the constant went to 660. Window P counts across R1 alone, so the codes rise to 6 to 8 and acquisition gains 1.25 with its zero unmoved. The settling run went back to N = 16. The attempts are in the failure log.
     - Rows phase_step_agreement and frequency_step_agreement are met with 3.1, 2.8 and 3.4% and 11.3, 6.2 and 7.4% at tt, ss and ff (loop bench in the CI run of 9c748cc, step runs at N = 8, extracted ring and schematic blocks against the model from block benches alone). Rows acquisition_bandwidth, tracking_bandwidth and phase_margin are met with 374.4 to 499.6 kHz, 7.31 to 9.53 kHz and 53.8 degrees at least over the 39 cases (model bench, same run, model). Rows lock_typical and lock are met with 33.7, 51.2 and 1.6 ps (settling run at N = 16, same run), and with 28.7, 49.0 and 3.08 ps in the CI run of a63cd38, whose settling run takes steps of up to 100 ps at trtol 1.
   * - 28
     - The clock buffer's duty cycle rests on one single-ended chain of minimum inverters. An early reading under mismatch gave 48.99 to 53.41% at ss and 46.48 to 51.46% at ss and -40 C, with the nominal at 51.09%. The only trim is one device's width, and the ring's own imbalance between head and foot has not been measured into it.
     - medium
     - Taken up with the duty-cycle work (the outbuf bench on the extracted ring with 30 mismatch samples at ss, and the duty-cycle measurement), which is not built. The fix, one edge from out_p and the other from out_n with larger input devices centred at ss, is not made.
     - Not yet: rows duty_cycle_low and duty_cycle_high, pending with the bench.
   * - 29
     - At ff, 125 C and 1.71 V with C1 near 0.5 V the filter buffer's NMOS tail is in triode, with Gm 0.389 mS (budget 0.5) and 30.6 mV of offset. The buffer holds every pump's dump node, so its offset becomes charge on C1 each time the integral pump fires, about 19 aC a cycle against the 20 aC row before mismatch. Bench pump_charge runs at tt only, and the charge benches run ff at 1.89 V.
     - medium
     - The PMOS pair, not the NMOS tail, carries the Gm at 0.5 V, and it was in triode under NMOS diodes at 0.62 and 0.65 V. The buffer's NMOS diodes and mirrors (M16, M17, M19 and M21) are now low-threshold devices, which leave the pair 113 to 149 mV, and its PMOS tail runs at 12.5 uA so that ss at -40 C keeps its margin. Four attempts are in the failure log.
     - Project row buffer_gm_hot_low (ff at 125 C and 1.71 V) is met with 0.675 mS and 14.6 mV of offset at 0.5 V, and row buffer_gm with 0.631 mS at worst over the four crossings (single-bench runs, commit b34925f, schematic). Bench pump_charge without mismatch gives 11.6 aC a cycle at that crossing (commit c7c2926, schematic). Row pump_charge_mismatch is held at tt with 10 samples, and no mismatch samples were run at the crossing.
   * - 30
     - The divider was proven only to 900 MHz, while the band search visits the top band, which runs 1068 MHz at mid-control and 1371 MHz at vdd - 0.5 V at ff (extracted). A divider that drops an edge there misleads the search or, in closed loop, drives the control to the rail.
     - medium
     - Bench divider first finds the extracted ring's highest frequency at its corner (band 15, trim 7, control at vdd, with the whole divider and the clock buffer as loads), then drives every N and the count prescaler at 1.1 times it, from sources through 500 ohm that copy the ring's levels, edges, duty and skew. Project row divider_top counts the ratios that are not exact there. The divider needed no change.
     - Row divider_top is met with 0 at tt, ss and ff, driven at 1223.9, 976.9 and 1599.7 MHz from a ring top of 1112.6, 888.1 and 1454.3 MHz, and rows divider_ratios and divider_prescaler are met at the same frequency (divider bench in the CI run of 9c748cc, extracted ring with the schematic divider). At the crossings, run once outside CI, every ratio is exact at 1334.29 MHz (ff, 125 C and 1.71 V) and 960.95 MHz (ss, -40 C) (single-bench runs, commit cd832ec). The extracted ring tops out at 1213 MHz at the fast crossing, and the review's 1277 MHz came from the schematic ring with its wire estimates.
   * - 31
     - Every transistor run is in acquisition. The R1 shorting pair at the step is unbalanced (p-type W 20, L 0.35 against n-type W 10, L 0.15), estimated at about 30 fC onto C2 and a 0.1 ns phase step, where the plan says no charge moves.
     - high
     - Full-size dummies on the R1 shorting pair, each a copy of its switch on control, so the step puts no net channel or overlap charge there. On the loop filter alone the charge at the step went from +15.0 to -30.7 fC over 0.5 to 1.3 V at tt to zero at tt and ff and about 1 fC of leakage at ss (scratch bench, schematic). Bench loop runs the whole core on transistors with the extracted ring at N = 16 from the settled lock state, bypass off, with acquire and fire timed as the sequencer times them, and project row tracking_step holds the phase error's largest excursion over the 16 edges after the step beyond its range over the 4 edges up to it, at most 50 ps.
     - Row tracking_step is met with 10.8, 29.4 and 5.7 ps at tt, ss and ff (loop bench in the CI run of 9c748cc, N = 16, extracted ring and schematic blocks), against 29.1 ps at tt with the old pair (single-bench run, commit 1a4050f). At ss the phase error spread 0.8 ps over the 4 edges before the step and jumped 29.8 ps after it. What is left follows a 3.4 mV dip of the buffer's output as the pumps change mode (scratch deck, tt, schematic). Row c1_leakage stays met (same run).
   * - 32
     - Two tests expect the period-jitter calculation to refuse as unbounded an S_x that rises as f^-3 below the grid. The slope of an exact 1/f^3 input came out -2.999999999999987 on one host and at or under -3 on another, so the same code failed with a different message and `make test` failed on a clean clone.
     - low
     - The comparison at the grid's foot takes a tolerance of 1e-6 on the log-log slope (SLOPE_TOLERANCE in karvel.jitter), so an exact power law reads the same on every host. The locked limits were copied in their new order in the same commit (finding 33).
     - `make test` passes on a clean clone, 199 tests in the CI run of 9c748cc. A run on the host where the case was found is not recorded.
   * - 33
     - The last CI took 103 minutes against a 120-minute limit on the landing machine, and a clean-clone run on another went past it. The rows need about 575 CPU minutes and the faults about 63. signoff starts runs in the order of the locked rows, so the closed loop, the longest chain at about 60 wall minutes a corner, started 17 to 33 minutes in. The ring bench held the whole divider in reset, and its decks, the jitter decks and the characterisation kept every node. The duty, power and flow benches will add about 60 to 130 CPU minutes.
     - medium
     - The locked rows now start the closed loop first, then jitter, model and ring. The loop bench runs on four one-thread workers, with the settling and step runs at N = 8 and the ten-cycle lock runs at N = 16, and the characterisation runs four wide. The ring bench loads the ring with the divider's input stages on four workers. Decks save only the nodes they read. The model bench's temperature-end drift cases moved to `make spread-drift` and the jitter bench's check kicks at ss and ff to `make jitter-checks`, both recorded outside CI. The CPU of each cut in single-bench runs is in the failure log.
     - Met on the CI run of a63cd38, which took 47.8 minutes (rows 42.5, faults 4.7) on a clean clone with every built row met and the faults caught. Every bench now takes its ngspice processes from a machine-wide pool of one-thread slots, one a core, the loop and model benches share one characterisation a corner, and the settling run takes steps of up to 100 ps at trtol 1. The CI run of 9c748cc before these took 120.2 minutes on another machine with 20 to 32 processes on 8 cores. The flow, duty-cycle and power benches are not in it yet. The cuts and the figures are in the failure log (CI, attempts 4 to 6).
