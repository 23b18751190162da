# Design failures

Each entry gives what failed, its cause and its fix, in the order met, and names the bench and corner that showed it. Figures are from the schematic at tt unless an entry says otherwise. Entries under Ring layout and later name the extracted ring where they use it. Where a limit is still missed, its attempts are numbered and kept together with the best figure.

## Bias, buffer and loop filter

- The bias core ran at 22 uA and left its outputs in triode at 28 uA. res_high_po is about 0.32 kohm a square in this kit, not the 2 kohm first assumed. The core resistor is now W 0.69, L 36 (17.5 kohm), and R1 of the loop filter is W 1.41, L 44.8 a segment.
- The bias output overshot to 2.5 times its value for about 50 ns after enable, which a 90% rise measure hid. The start-up kick device was too strong. It is now W 0.42, L 4, and settling is measured as the last sample outside +-10%. About 1.7 times overshoot remains.
- The buffer had no headroom with pfet_01v8, whose threshold is about 1.0 V. The bias diode, PMOS tail, PMOS pair and PMOS mirrors are now pfet_01v8_lvt.
- The buffer's PMOS pair had 0.14 V left at 0.5 V input, because narrow NMOS diodes sat at 0.88 V. The diodes were widened (NMOS W 4, PMOS W 8).
- Buffer Gm was 0.42 mS at 0.5 V input, where only the PMOS pair conducts. The pair is now W 40 with a mirror ratio of 6 and tails of 10 uA (P) and 7.5 uA (N).
- The preset left C1 25 mV low, because the divider's PMOS and NMOS switches were unbalanced. Switch widths are now 24 and 6 um with a 2 x 2.3 kohm divider.
- Tracking R1 read 11.5 kohm, because a standard-threshold transmission gate barely conducts at 0.9 V. An LVT gate gives 10.93 kohm.
- At ss and -40 C the filter_buffer bench's DC operating points failed to converge at gmin 1e-15, and ngspice fell back to its transient operating point, which read the +-30 uA output shifts as zero (filter_buffer bench, ss at -40 C). The deck now runs at the default gmin, since its currents are microamperes, and every operating point converges at every corner and crossing.
- At ff, 125 C and 1.71 V the filter buffer's Gm at 0.5 V input was 0.389 mS, against the plan's 0.5 mS, with 30.6 mV of offset there (filter_buffer bench at that crossing, run outside CI, commit b46d6f5). Sourcing 30 uA moved the output 95 mV and sinking it 59 mV. At 0.5 V the NMOS pair is nearly off, as it should be, so the PMOS pair must carry the Gm. Its low-threshold devices need only 0.19 V of Vgs there, so its tail sat at 0.69 V while the NMOS diodes it drives sat at 0.62 and 0.65 V. That left 40 and 74 mV across the pair against about 140 mV for saturation at 125 C. The 0.5 mS was met at tt, ss and ff (0.586, 0.554 and 0.612 mS, CI of a63cd38) and only just at ss and -40 C (0.515 mS). Attempts, judged at the crossing unless noted:
  1. Every mirror device (M14 to M21) at L 2 with the same W gave 0.236 mS and 36.1 mV at the crossing, and the load step rang with 42 to 64% overshoot at every corner, because the mirror poles fell below the loop's unity gain. Not kept.
  2. The NMOS tail and its diode twice as wide at the same current (M7 mult 4, M8 mult 6) gave 0.409 mS and 31.0 mV. Not kept.
  3. Low-threshold NMOS diodes and mirrors (M16, M17, M19 and M21 as nfet_01v8_lvt at the same W 4, L 1). The diodes fell to 0.53 and 0.49 V, the pair kept 111 and 150 mV, and Gm rose to 0.615 mS with 14.3 mV of offset. At ss and -40 C, where the PMOS pair alone conducts at 0.5 V, Gm stayed at 0.526 mS, too close to the limit. Not kept alone.
  4. Attempt 3 with the PMOS tail raised from 10 to 12.5 uA (M9 W 2.5). Kept, with the figures below (bench filter_buffer, commit b34925f, schematic).

  Two other cuts were run on copies of the filter_buffer deck and not kept. Standard-threshold NMOS diodes and mirrors eight times as wide (W 32) gave 0.657 mS at the crossing but 0.533 mS at ss and -40 C, with 34 to 41% overshoot on the load step. Longer output mirrors on top of attempt 4 (M16 and M21 at L 1.5 or L 2, or M14 and M20 at L 1.5) took only 1 to 3 mV off the end offsets and raised the overshoot to 17 to 40%.

  | corner | Gm min (mS) | offset at 0.5 V (mV) | offset at vdd - 0.5 V (mV) | power (mW) | overshoot, sink and source (%) |
  |---|---|---|---|---|---|
  | tt | 0.706 | 10.7 | -6.0 | 0.197 | 7.9, 9.2 |
  | ss | 0.684 | 8.9 | -4.8 | 0.187 | 4.1, 5.1 |
  | ff | 0.745 | 13.6 | -7.0 | 0.212 | 12.4, 13.8 |
  | slow_cold (ss, 1.71 V, -40 C) | 0.631 | 8.3 | -8.4 | 0.163 | 2.1, 3.3 |
  | fast_hot_low (ff, 1.71 V, 125 C) | 0.675 | 14.6 | -3.4 | 0.201 | 11.5, 12.8 |

  The low-threshold NMOS devices are also far quieter in this kit's models. The flicker noise of the standard-threshold mirrors had carried about 80% of the buffer's output noise, which at tt and mid-range fell from 517 to 266 nV/√Hz at 1 kHz and from 79 to 39 nV/√Hz at 100 kHz (.noise on a copy of the filter_buffer deck, input held). Their output conductance at L 1 is higher, though, so the offset moves more across the range. The buffer's slope error in bench modulation_charge went from between -1.2 and -1.3% to between -1.57 and -1.60% at tt, ss and ff, which moves the triangle mismatch at code 128 to -2.61, -3.00 and -2.34% (commit b34925f). The integral pump's charge at vdd - 0.5 V without mismatch rose from 5.72, 7.37 and 5.39 aC to 6.84, 8.67 and 6.40 aC at tt, ss and ff (bench pump_charge, one sample each, the buffer before and after this change). Under mismatch the worst of the 10 samples at tt is 9.97 aC, against 11.8 aC before (row pump_charge_mismatch, commit c7c2926, schematic).
- When acquire fell, the R1 shorting pair (p-type W 20 L 0.35, n-type W 10 L 0.15) put +15.0 fC on the control node with control at 0.5 V and -30.7 fC at 1.3 V at tt, +13.9 to -35.2 fC at ss and +16.8 to -28.6 fC at ff (loop filter alone in a scratch bench with the buffer and C1 held by sources, schematic). The n channel's overdrive grows as control falls and the p channel's as it rises, so the two cancel only near mid-rail. In the loop bench at tt the phase error jumped +29.3 ps across the step to tracking (row tracking_step 29.1 ps, commit 1a4050f, extracted ring). Full-size dummies M21 and M22, each a copy of its switch with drain and source on control, now turn off on the edge that turns their switch on. Half-size dummies were not used, because the whole charge of the switch ends on the joined middle and control node. The net charge is now zero at tt and ff and +0.8 to +1.1 fC at ss, which is leakage at 125 C over the window, and row tracking_step reads 22.4 ps at tt and 26.5 ps at ss (loop bench, commit ff3851b, extracted ring). The dummies' gates add 30 fF to C2 in tracking and 95 fF in acquisition, which moved the step agreement figures by about half a point. Tracking R1 and row c1_leakage did not move.
- The rest of the jump at tt (+22.6 ps) follows the filter buffer's output, which is R1's foot. It dips 3.4 mV about 10 ns after acquire falls and recovers with a tail of some 300 ns (replay of the tt step deck with the dummies, commit 2a5ebc3, extracted ring). A scratch deck of bias, PFD, both pumps, buffer and filter without the ring shows the same dip (-3.7 mV at tt, schematic). It comes from the pumps' dump currents, which the buffer holds, as the pumps change mode on acquire, and the loop filter cannot remove it. It has not been worked on, and row tracking_step (50 ps) is met.

## Pumps

- The integral pump's tracking current came out 22 to 29% high, with down 10% above up. nfet_01v8 output conductance in weak inversion (+32% from 0.3 to 1.2 V at L 2) was the cause. The sink mirror now has a cascode, and the tracking diode was resized.
- With no mismatch the integral pump put 9.3 aC a cycle into C1. Under mismatch (10 samples) it put 3.4 to 87 aC, 8 samples over the 20 aC limit. Each steering switch charges its node from the dump voltage to the out voltage, so the charge follows the buffer's offset at about 22 aC a millivolt. The integral pump now fires one reference cycle in 16 at 16 times the current, gated ahead of its switches, with a cascode that isolates the steering nodes. The worst of the same 10 samples is now 3.0 aC.
- Acquisition match fell to 7.7% when the sink diode was narrowed with its cascode, because the PMOS copy went into triode at 15 uA. The diode went back to W 8 and only the cascode stayed small, giving 0.63%.
- A modulation code of 0 read 0.39 nA and the LSB 7% high. ngspice's default gmin grows with the multiplier. The DC pump benches use gmin 1e-15.
- The net-charge figure differed by a factor of three between the C1 voltage and the integrated current at reltol 1e-5, because the C1 step is a few microvolts. The bench runs at reltol 1e-6, abstol 1e-13, vntol 1e-8, where both agree within 5%.
- Over the usable control range the old pumps missed their 3% match in acquisition. Match was 3.3% at 0.5 V and code 15 at tt, up to 5.2% at code 15 and 6.3% at code 16 at ss, and 16 to 29% at code 31 (pump bench, tt and ss). The PMOS copy that feeds the sink drove two stacked NMOS diodes, which sat at 1.39 V at ss and 125 C and left it 0.32 V, so it went into triode. The stacked diodes also held the sink's bottom device at a full Vgs, so its cascode was in triode below about 0.78 V. The sink is now a wide-swing cascode biased by a weak diode on a quarter copy of the DAC current, and the PMOS mirrors went from W 16 to W 64.
- Sizing that cascode took five tries, judged on the worst match over codes and the range (pump bench, tt, ss and ff). PMOS W 32 with a W 1 L 4 bias diode gave 4.2% in tracking at ff. A W 0.5 L 4 diode gave 2.9% at ff but 5.8% at code 31 at ss. W 48 PMOS gave 3.3% at ss and code 31. A W 0.5 L 8 diode gave 13.7% in tracking at ff. W 16 L 1 cascodes with W 64 PMOS reached 2.3% and were kept.
- In acquisition the integral pump's cascode gates went to the rails, so its sink had no cascode and the down current rose 6.5% over the range at code 1 (pump bench). It now uses the same wide-swing sink in both modes.
- At code 31 and vdd - 0.5 V at ss the integral pump's up current fell 17.8% below its down current, through the W 1 PMOS cascode (a closed switch in acquisition) and the W 1 switch (pump bench, ss). The cascode was widened to W 2 (7.2%), W 4 (4.0%) and W 8 (3.0%), then the up switches to W 1.5 (1.5%), which was kept.
- With the W 16 L 1 cascode directly on its steering node, the integral pump put 10.1 aC a cycle into a held C1 at 0.5 V, against 3.6 aC with the old pump, and up to 18.1 aC in the first 4 mismatch samples (pump_charge bench, tt). The buffer's offset is 8.6 mV at that end of the range, and the large cascode drain is recharged through out at every fired pulse. Restoring the small up-side devices alone gave 9.8 aC, and restoring the W 2 L 0.5 cascode on the steering node gave 4.6 aC. The small cascode, matched by M40, was kept.
- The small cascode on the quarter-current W 0.5 L 4 diode matched to 9.5% in tracking at tt, because the bottom devices left saturation at tracking currents in weak inversion (pump bench). A W 0.42 L 16 diode gave 5.3% at ff, and with a half copy of the current 2.7% at ff but 2.9% at ss in acquisition at code 4. The bias now uses the half-current W 0.42 L 16 diode in tracking and switches a W 0.5 L 4 diode in parallel during acquisition (worst 2.7%).
- With three held copies, 2 of 10 mismatch samples stopped on a time step too small at a pulse edge, at nodes xlow.fire and xlow.up with reltol 1e-6 (pump_charge bench, tt). Gear integration ran through, but its C1 and integrated-current figures differed by 13%. With the analog core's 4 fF wire estimates on up, up_b, down, down_b and fire, both samples ran with trap, and the two figures agreed within 1%.
- At ss and -40 C the integral pump's fired up current in tracking fell 4% short of its down current at code 15 and 15% at code 31 (pump bench, ss at -40 C). The diode that biases the up cascode (M44, W 0.5 L 4) sat at 0.87 V and left the up mirror M26 43 mV. M44 is now W 2 L 1 (2.2% worst at that crossing), and W 4 L 1 gave about the same. The lower bias lets M42 leave saturation sooner near the top of the range, so the worst pump_charge sample at 1.3 V went from 9.17 to 10.62 aC.
- After the M44 change another mismatch sample stopped the same way, at node xlow.xintegral.mirror_p at 970 ns (pump_charge bench, tt). itl4 = 100 alone did not help. Slightly damped trap (xmu = 0.45, itl4 = 100) ran that sample, but in the next run a different sample stopped at node xlow.down_a. The deck now uses Gear integration, which ran both failing samples (5.07 and 6.47 aC, against 5.07 and 6.45 aC from trap where trap ran), with its C1 and integrated-current figures within 0.38 aC a cycle. Gear costs about 5.6 CPU minutes a sample against 3.8 for trap.
- Bench pump_charge took 98.7 CPU minutes for its ten samples at tt on a machine loaded to 7 to 12 on 8 cores (commit d8f5585, schematic), where the record gives 37.6 and the budget is 20 measured alone. Attempts on its cost, on the same ten samples:
  1. Largest step 1 ns, 32 measured cycles after the 16 of settling in place of 64, and only the ten vectors read saved (uncommitted deck). Sample 2 stopped at 450.1 ns on a time step too small at the drain of xlow.xintegral.xm77, so the row had no figure. The other nine agreed with the old deck within 0.003 aC. By hand, sample 2 ran at 1 ns with vntol 1e-7 and at 500 ps and 200 ps steps. Not kept.
  2. The same with a largest step of 500 ps (commit b0c13d0). Every sample ran, the worst is 10.6201 aC against 10.6186 aC, and no sample moved by more than 0.0055 aC. 44.2 CPU minutes on the same loaded machine. Kept.

  Saving only the vectors read bought little on its own, and above 200 ps the steps are set by the pulse edges, not the limit. Reading each frame's charge from .meas values failed on their printed precision of 0.1 uV, about 0.5 aC a cycle. Run side by side on samples 2 and 4, the new deck costs 0.40 to 0.41 of the old one, which would put the record's 37.6 CPU minutes at about 15.3. That is an estimate, since the machine could not be had alone.
- With the low-threshold NMOS mirrors in the filter buffer, the one-sample run at ff, 1.89 V and -40 C with res and cap high stopped at 450.6 ns on a time step too small at node xhigh.xintegral.cascode_split (pump_charge bench at crossing fast_passives_high, commit b34925f). That node is the drain of M77, which sits at 0 V with no current in tracking, where the device model swaps source and drain, and the same node stopped a mismatch sample before. The deck now sets rshunt to 1e-15 S (1 fA a volt on every node). The crossing then ran (5.05 aC), a copy without rshunt and without KLU also ran and agreed within 0.003 aC, and tt, ss and ff moved by under 0.01 aC.

## Modulation pump and filter T-switches

- The first mirror for the down current had NMOS bottoms W 4 L 4 and lvt cascodes W 8 L 1. The down current rose 0.39% at full code from 0.5 to 1.3 V, because the bottoms sat at 0.16 V and the cascode's gm x ro was about 100 (modulation bench, tt). The bottoms are now W 2 L 8 and the cascodes W 32 L 4, so the bottoms sit at 0.25 to 0.35 V and the down current moves 0.05%.
- With chop swapping the two DAC outputs through transmission gates, the net charge was -44 aC per cycle at code 128 (modulation_charge bench, tt). The swap joined a DAC output charged to the dump voltage (0.93 V) to the mirror input (0.69 V). About 100 fF of cascode drains moved 20 to 24 fC into the mirror, which copied it into C1 at every chop edge. Chop now swaps the legs at their drains, which all sit at the same voltage, and each cascode set stays with its own output. A chop edge now costs 0.4 fC, and the charge is -4.6 aC per cycle.
- The DC bench at gmin 1e-15, as in the earlier pump bench, failed to converge at ff (-40 C). 48 of its operating points fell back to the transient op and gave wrong currents, with code 16 reading 191 nA up and -4 nA down (modulation bench, ff). At gmin 1e-13 every point converges, and code 0 reads 0.07 to 0.09 nA at tt and ff.
- The DC bench first read the current at the source that holds C1, which also carried the loop filter's own leakage (1.4 nA at ss with the first preset switch), so up and down looked 3% apart at code 16 (modulation bench, ss). The pump's current is now read at its own pin.
- Longer DAC code switches (L 2 and L 4 against L 0.5) were tried to cut the 10 nA code-0 current at ss and 125 C (modulation bench, ss). Nothing changed, because the current is junction leakage of the PMOS legs and cascodes, not switch leakage. It is the same in both DACs, so it does not unbalance up and down, and L 0.5 was kept.
- With both transmission gates of the C1 preset T-switch at W 24, the preset slowed from 532 to 558 ns at tt and to 687 ns at ss (a copy of the filter_buffer bench's preset measure, tt and ss). Widening the outer gate to W 40 brought it back to 537 ns (657 ns at ss) without adding junction on C1.
- Comparing the control and C1 triangles by the apexes of lines fitted through each half was blind to a square wave at R1's foot. A +-0.72 uA square injected at the buffer output changed that figure by 0.000%, because a step in step with the triangle only shifts the fitted lines in time (modulation_charge bench, tt). The bench now reports the raw peak-to-peak mismatch, which the same square moved from -2.48% to -1.21%, together with the buffer's slope error.
- The plan's 0.5% between the control and C1 triangles is missed as a raw peak-to-peak figure, at -2.48% at tt, -3.03% at ss and -2.11% at ff at code 128 (modulation_charge bench). The pump is not the cause, because its alternating dump current no longer reaches R1's foot. The buffer's own gain accounts for -1.2 to -1.3% (buffer_slope_error_pct), and the rest is lag in the R1 x C2 pole (about 1.1% at tt by arithmetic) and the buffer. No specification row holds the figure. Still missed, best -2.11% at ff. The attempts so far are on the measurement, not the design:
  1. The raw peak-to-peak comparison.
  2. The apex fit, rejected as blind to a square at R1's foot.
  3. The slope ratio of the two triangles, which separates the buffer's gain.

## Spread over temperature

- Row spread_drift was missed with 13.2% at tt, 21.5% at ss and 6.3% at ff (bench spread_drift at N = 8 and 16 on commit 51bc810, model). Window B sets the product of the unit current and the ring's gain at the lock point at one temperature only. The unit current was the constant-gm current alone, which rises about 53% from -40 to 125 C at every corner, while the gain at the lock point falls to 0.62 to 0.86 of its cold value. The fall depends on the corner because the lock point follows the ring's drift: at ss the ring runs fast when hot and the lock point falls by up to 160 mV, where the gain is higher, and at ff it rises. At a fixed control the gain falls to 0.67 to 0.74 at every corner. So the unit current must rise about 1.4 times from -40 to 125 C and also rise with the lock point. Attempts, each on the ring's tables at -40 and 125 C from the bench's run on commit bae5e57 with the modulation decks of a scratch copy of the pump (model):
  1. The constant-gm current with a Vgs over R share that falls with temperature, three mixes: 15.8 to 20.3% at best (N = 8 and 16). ss needs a rise of about 1.2 and ff about 1.55, and one slope over temperature cannot give both.
  2. A third share that follows C1 about mid-supply, thirteen mixes of slope and falling share: 7.3 to 15% at N = 8, 12 and 16 once the modulation constant was centred. The best, 12 uA/V with an eighth of a small Vgs over R loop, gave 7.9%. Row modulation_charge then read -52 aC at code 128 and -220 aC at code 255 (bench modulation_charge at tt, schematic), growing with the square of the code. The DAC's reference node settles in about 0.5 us, so its current lagged the triangle on C1 and the down half moved more charge than the up half.
  3. The share reads a slow copy of C1: a switch joins it to the buffer while the DAC is off, and a follower of 1 to 3 nA into a 10 pF MOS capacitor moves it with a time constant of 0.2 to 0.75 ms over tt, ss and ff at -40 and 125 C while the DAC runs (a step deck outside the benches, schematic). Kept. Row spread_drift reads 8.0% at worst (ss) and modulation_charge 13.0 aC (ff), against 10.7 aC before.
- With the share that follows C1, the calibration leg's current rises by about 20% over window B's swing, so the two B counts sit higher than before and the centre correction of -1 count left up to 86 ps of phase error at the step to tracking at ss. At +0.5 count it is 44.8 ps at worst, under the plan's 50 ps (model bench on the same parameters). The modulation constant went from 8650 to 8365, which centres the spread of both depths.
- The share that follows C1 also moves the spread where the search leaves the lock point off mid-control, since window B runs about the preset and the triangle at the lock point. At ss and -40 C the top band cannot centre N = 16 (1.01 V), and a calibration and run there reads 7% high (model). No row holds that crossing alone, and row spread_drift holds the cold start there.

- Row spread_drift at every N, on the ring run at the held band and trim, was missed at ss with 10.82% (drift_n11 hot_to_cold), and read 8.03% at tt and 7.82% at ff (bench spread_drift of commit 3cb6d59 on the circuit of 9604326, single-bench runs, model). The bench's tables at the other temperature end had taken the corner's trim steps and read 9.70% at ss. Cause: splitting each N's two directions into a drift ratio and a calibration residual gives a drift of +4.7 to +10.2% at ss, +1.9 to +5.7% at tt and -5.4 to +0.7% at ff. At a fixed control the ring's gain falls by more at ff than at ss as the die warms, and the unit current's shares all rise by about the same factor at every corner, so no mix of them fits all three. Attempts, each scored first on a first-order estimate that rescales the bench's outcomes by the new unit current at each case's lock points (calibration leg decks outside the benches, schematic):
  1. New mixes of the three shares: 8.4% at best over the three corners (estimate), against a floor of about 5.4% set by the calibration residuals. Not kept.
  2. A unit current in proportion to v_to_i's own current at the held voltage: 8.5% at best (estimate). Not kept.
  3. A share (Vsg of a regular PMOS - Vsg of an lvt PMOS) / R taken out of the sum, with the falling share raised from an eighth to three quarters of its loop and M1 from 43 to 36 units. The two thresholds move apart with temperature by more at ss than at ff, so the rise of the unit current falls at ss and grows at ff. Estimate 6.7%; bench spread_drift 5.97% at ss, 7.30% at tt and 8.41% at ff (single-bench runs, then the same figures in the CI of 975497d). Kept. Searching sizes about it (falling share 5 to 8, R6 L 85 to 115, M214 3 to 12 units) found nothing better than 8.1% (estimate), because at ff the residuals of N = 8 and 15 pull the best drift ratio in opposite directions.

## Oscillator

- The first ring ran at about 110 MHz, because pfet_01v8 (threshold near 0.9 V) could not pull up fast enough. The switching and starve PMOS are now pfet_01v8_lvt.
- The native follower would not load at L 1, where the model's bins stop at 0.908 um. It is now L 0.6.
- g fell to 0.12 to 0.16 with poor supply rejection, because the fixed current came from a resistor into starve_n and shrank as control rose. A second native follower from a vdd/2 divider now gives the fixed part.
- Frequency came out 15% low against the first estimate, made without junction areas and wire loads. The v_to_i resistors were reduced.
- The second ring's cut with additive trim legs (unit capacitor MIM 1.45 and MOS 1.11, R2 33 um) met the rows at every corner but missed the plan at ss, with band overlap 2.2%, g 0.151 to 0.215, drift up to 2.31% (band 13, trim 2) and a lock offset of 0.84% (ring bench, ss). At tt it met every plan figure with g 0.212 to 0.284, and at ff g ran 0.300 to 0.359. Each trim leg added a fixed current but no control current, so at trim 7 the fixed current was 16% higher, g fell by about a quarter at ss, and each band's control span fell with it (band 13 spanned 18.9% at trim 0 and 14.1% at trim 7). The legs also carried a larger constant-gm share than the base current, so the hot end ran fast at ss.
- The trim legs were replaced by diode segments beside M71, so that the trim scales the whole ring current. In a short probe at ss (bands 1 and 13, trims 0 and 7, +-80 mV chords after 6 ns waits, so g read low) g no longer moved with trim at band 1 (0.252 and 0.253), and drift at trim 4 fell from 2.1% to 1.6%. Band 13 still lost g at trim 7 (0.199 to 0.171), because near its speed limit at ss the ring's frequency follows only about 0.45 of a current change. One trim step was 1.1% at ss and 1.96% at ff, too coarse for the +-1% lock point at ff, because the long segments (L 7) carry a larger share at ff and the ring follows a current change more closely there. The segments went to L 7.2 to 7.5.
- The unit capacitor was cut to MIM 1.35 and MOS 1.0 to narrow the top band steps, and R2 went to 31 um (g +6.5%). A probe with band switches twice as wide lost 4% of fmax at ss and narrowed the overlap of bands 13 and 14, so it was dropped. With the full bench this cut met overlap (5.6%), drift (0.7%) and band_hold (4.4%) at ss, but at ff band 0 ran at 446 MHz at mid-control, so N = 8 locked at 0.69 V with g 0.48 and a lock offset of 11.6% (ring bench, ss and ff). The unit went back to MIM 1.5 and MOS 1.13, which puts band 0 at trim 0 at 387 MHz at mid-control at ff. R2 stayed at 31 um.
- The first trim segments were switched at their gates by transmission gates. At ss and -40 C neither device of the gate could pass starve_n (about 1.0 V from a 1.71 V supply), so a segment switched on stayed partly off for microseconds (ring bench, ss at -40 C). Band 9 at trim 2 ran at 506.4 MHz after trim 7 and at 485.9 MHz from its DC point, and the bench's cold points at ss read up to 4% high, which hid up to 1.9% of drift. Each segment now has an NMOS switch at its source with the full supply on its gate, and band 9 at trim 2 repeats within 0.01%.
- The bench's g at ss came out as low as 0.150 (N = 15, band 13, trim 7, ring bench, ss). A wait of 8 ns after a trim or control step left about 6% of the step, since the starve nodes settle with a time constant near 2.8 ns at ss. Lock points up to 1% off mid-control lay outside the +-40 mV gain points, so g was extrapolated from a parabola through points with about 0.05% of noise each. The trim switch fault above added its own error. A trim step now waits 13 ns and a control step of 70 mV or less 9 ns, the gain points sit at +-60 mV and run in a row for each pick, and the picks run in order of trim. N = 15 at ss now reads 0.194, and the bench prints the settling after each step (0.12 to 0.25% in the final runs).
- Five earlier cuts of the second ring are known from their logs only, which cover N = 8 to 10, and what changed between them was not recorded. Their worst figures were an overlap of 1.65% (ss), g of 0.130 (tt, N = 9), drift of 2.65% (tt, N = 9) and a band_hold margin of 0.38% (tt, N = 8).
- The plan's local g of 0.2 to 0.3 at every lock point and its drift within +-2% are still missed on the final ring (ring bench, schematic). g runs 0.185 to 0.239 at ss, 0.343 to 0.382 at ff, 0.267 to 0.319 at ss and -40 C and 0.198 to 0.214 at ff, 125 C and 1.71 V, and tt runs 0.257 to 0.3001, on the upper edge at N = 11. The ring's frequency follows about half of a change in its current at ss and 125 C and about 0.75 of it at ff and -40 C, while the current gain of v_to_i differs by only about 12% between ss and ff. Equal g at both ends needs a ring starved harder, which the plan avoids for flicker noise, or a control gain that rises at the slow corner. Drift is 2.08% at ss (N = 14, band 13) and 2.03% at ff (N = 10, band 3), because the high bands run fast when hot at ss and the low bands slow when hot at ff, and one current mix cannot centre both. Best figures are those of the final ring, after these attempts:
  1. Additive trim legs gave g 0.151 to 0.215 and drift up to 2.31% at ss.
  2. Ratio trim kept g flat with trim at band 1 and cut drift at trim 4 from 2.1% to 1.6% in a probe at ss.
  3. A smaller unit capacitor with R2 at 31 um gave drift 0.7% at ss, but moved band 0 to 446 MHz at mid-control at ff. The unit capacitor was restored and R2 kept.

## Ring layout

Entries from drawing the ring with layout/ring.tcl and from the first benches on its extracted netlist. Checks are those of `signoff run signoff/ring.toml`.

- Every device of the first drawing came out twice its size. Magic's `box values` takes lambda (10 nm), not internal units. Boxes are now given in um.
- The first full drawing had 30 errors in Magic's rules: metal 1 pads under the minimum area, the gate ends of the input and latch devices 0.04 um apart, and n-well taps at the array ends and in the band cell outside the n-well. Pads were enlarged, the latch device moved and the n-well closed at the ends.
- A rebuild showed spacing errors in both decks, because Magic loaded the cells of the previous run and painted over them. The script now deletes its cells before drawing.
- The kit's KLayout deck found an n implant 0.38 um wide in the band cell, where the n-well tap sat close to the last n-channel device. The tap was moved up.
- After the cells were narrowed from 18 to 14 um, the n-well closures at both array ends still sat at the old well edge (nwell.1). They now follow the cell's well edge.
- Metal 3 straps on starve_p and starve_n added 0.5 fF to each phase node and a metal 2 notch at the input line, so they were dropped. The starve lines run on poly through the three columns, about 3 kohm from the spine to the far column, which capacitance-only extraction does not see.
- The extracted ring carries 13.3 to 13.9 fF of wiring on the phase nodes and about 15 fF on the outputs, against the 6.7 and 9.9 fF estimated from the floorplan sketch, and 2.7 to 12 fF on the capacitor nodes that the sketch put at 0.7 fF. The band steps are therefore no longer exactly binary. The top band at mid-control runs at 0.76 of the bare schematic and the bottom band at 0.88 (ring bench, tt, ss and ff). Every range row is still met, with 5.8% to spare at the top at ss (850.4 MHz).
- The ring bench failed on the extracted ring at ss with no edges in a 5 ns window (bands 8 to 11 at -40 C). Its windows held two periods at the schematic's speed, and these bands ran under 400 MHz when drawn. The windows now hold two periods at 215, 270, 360 and 480 MHz for the four quarters of the bands.
- With the edge-combining clock buffer on the ring, bench ring stopped at the fast_passives_high crossing with fewer than two rising edges in band 9's 5.6 ns window (`make crossings`, commit 46f12d7). At ff, -40 C and high capacitors the low bands run slowest at 0.5 V and trim 0: 177 MHz in band 0, 299 MHz in band 8 and 425 MHz in band 12, below the 215, 360 and 480 MHz the windows were sized for, and the bench of commit b46d6f5 had passed there only by where the edges fell. The windows now hold two periods at 165, 210, 280 and 395 MHz. At fast_passives_high the bench then read range_low 177.4 MHz, range_high 1074 MHz, overlap 36.4% and band_hold 13.3% in 6.3 CPU minutes, and at tt 259.9 MHz, 1050 MHz, 13.8% and 7.17% in 5.7 CPU minutes (single-bench runs, extracted ring).
- Bench ring_alone first drove the ring through v_to_i and bias as cells with no layout in the ring's configuration. signoff then judges the row as met on the schematic, so the bench now builds v_to_i's output stage from kit devices, fed by a table of currents for each corner, with the divider's and clock buffer's input stages as loads. The first copy left out the trim segments' multipliers and the schematic's stress values, and the ring ran 5% fast. With them it agrees with the whole chain of the ring bench within 0.6% in frequency and 13 mV in swing at every corner. Bench ring_alone_currents holds the table to bias and v_to_i at every corner.
- The ring bench took 40.98 CPU minutes at tt with the whole divider held in reset as the ring's load (commit d8f5585, extracted ring, machine loaded to 6 to 7 on 8 cores), against a budget of 12 measured alone. One tuning sweep of 48 points took 21.7 ms a time point that way and 11.1 ms with the divider's input stages cut from the divider netlist as the load, and the two agreed within 0.008% at every point (by hand at tt). Attempts on the bench's cost:
  1. The input stages as the load, only out_p and the supply current saved, four processes, and the seven tuning sweeps regrouped two to a deck (commit e834406, tt): 19.87 CPU minutes, but range_high read 1059.0 MHz against 1060.88, because its point (band 15, top trim, vdd - 0.5 V) now followed a trim step inside a deck instead of starting from the DC solution. Not kept.
  2. A largest time step of 40 ps and 50 ps in place of 25 ps on the 48-point sweep (by hand, tt): 189 s and 174 s against 225 s, but frequencies moved by up to 0.25% and 0.38%, and by 0.03 to 0.08% even in the lowest bands. Not kept.
  3. The sweep without the clock buffer and pad driver (by hand, tt), to size their share: 21% of the time, but frequencies rose 0.65% on average and 1.03% at most, so their load stays.
  4. Attempt 1 with the sweeps grouped as before (commit 86478ce): range_low 261.11 MHz, range_high 1060.74 MHz, band_overlap 13.68% and band_hold 7.654% at tt, against 261.12, 1060.88, 13.68 and 7.653 from the old bench, in 14.71 CPU minutes against 40.98 on the same machine within the hour. ss and ff took 13.57 and 13.16 CPU minutes with the machine loaded to 8 to 12, and their range, overlap and band_hold figures lie within 0.15 MHz and 0.01 points of the old bench's in the CI run of 2ef04ff. Kept.
  5. The clock buffer without its output chain, or without the pad driver (by hand, 120 ns of the sweep, tt): 5% faster each. Not kept.

  The bench has not been measured alone. Scaled by the ratio of 0.36 from the side-by-side runs, the old bench's CI figures would give about 8.0, 6.6 and 8.8 CPU minutes at tt, ss and ff, which is an estimate.

## Jitter bench

- The first estimate, on the schematic ring at tt and 800 MHz, gave 6.2 ps from v_to_i alone. Its noise had been referred to the control input through the whole transfer, which falls above the starve nodes' pole near 100 MHz, so the input-referred PSD rose without bound. It is now referred through the low-frequency gain, which agrees with the lock search's g within 3.3% at every point.
- On the first extracted run the kicks on out_p went to a new dangling node inside the ring, because out_p is a port, and the output stage read zero sensitivity. The starve gains also summed to about zero, because half of each tail and head device's fingers are drawn with drain and source swapped. Port nets are now kicked on the top-level net, and the sign of each device's gate step follows its sensed current.
- The whole divider in every kick run took nine tenths of the run time (127 s for 100 ns at tt). Its input stages with every gate they drive now stand in for it, and give the same frequency to 1e-5.
- At 1 fC a kick the reading windows drifted by up to 0.1 ps against shifts near 1 ps. Kicks are now 2 fC, four periods apart, read from two periods after each kick, where runs with kicks 16 periods apart showed the shift settled within 0.01 ps.
- `pytest.approx` passed period-jitter checks that were off by up to 1 ps, because its default absolute tolerance of 1e-12 is larger than the values under test. Every comparison of a value in seconds now passes `abs=0`.
- The bench takes 36 to 46 CPU minutes a corner on two processes, against an aim of 12. Each point needs 13 to 17 transients of the extracted ring, which runs about 1.7 times slower a step than the schematic.
- The bench printed the whole v_to_i source as flicker. Split by generator on the same run's files (old design and bench, tt, commit d8f5585, extracted ring), v_to_i's 3.28 ps at 400 MHz is 30% flicker and 67% white in variance, the white noise integrated up to the starve nodes' pole near 70 MHz. The bench now prints the flicker and white shares of every source.
- The bench shaped the noise by the committed typical loop (9.8 kHz, 68 degrees), not by the loop that calibration sets at the corner, which changes the long-term error by 18 to 31% (finding 26 of the design review). It now takes window P's forced controls from a DC deck, the pump code from the sequencer's arithmetic and the tracking loop from its own DC and AC decks at the corner (8.75 kHz and 65.9 degrees at N = 8, 8.68 kHz and 65.8 degrees at N = 16, tt, commit 929323d). The loop is built with the pumps' DC currents, as the linear analysis was before it took the transient charge tables (Model, below).
- The first start of the new bench at tt (commit c188db4) stopped on "fewer than two crossings to read the kick at 3.175e-08 s". Kicks three periods apart in the order (7 j mod 20) / 20 left reading windows as short as 0.05 period, because the phase steps back by up to 0.65 period between kicks. Each kick now lands at least three periods after the last at its own phase, so every window holds 1.35 periods (commit 4ab9206).
- The next run at tt (commit 4ab9206) printed a ring c of 2.33e-15 s at 800 MHz, 40 times the ring's own figure. The ring ran at 800.6 MHz against the 800 MHz the kicks were placed for, and its drift brought two kicks on head3_p within 1e-4 of a period of each other. They became two spline knots, and the spline swung to -38000 s/C between them. Kicks within 0.01 of a period are now read as one phase (commit 931f387), and that run's files recomputed give 5.88e-17 s.
- With four processes, only the nodes read saved, 150 time steps a period in place of 200, and the check kicks at ss and ff moved to `make jitter-checks` outside CI, the bench took 64.1 CPU minutes at tt (with its check kicks), 34.6 at ss and 34.9 at ff (commit 929323d, extracted ring, machine loaded to about 10 to 14 on 8 cores), against 104.5 for the old bench at tt on the same machine (commit d8f5585). The old bench took 49.5 at tt in the CI run of 2ef04ff, so this machine runs these decks about 2.1 times slower, and the budget of 30 CPU minutes a corner corresponds to about 63 here. The bench has not been measured alone. At 150 steps a period the kick sensitivities agreed with 200 steps within 2.2% rms and the period within 6e-5 (scratch decks, N = 16), where the bench's own linearity and symmetry checks read 4 to 8%.
- Two cuts of the kicks' CPU were tried on this bench at tt and ss (bench jitter by `signoff sim` and scratch decks from it, extracted ring and schematic blocks, uncommitted) and neither is kept. At 100 time steps a period in place of 150 the kicked h moved by 12% rms at 400 MHz (25% on foot1_p) and 3% at 800 MHz, and the clock buffer's h by more than its own size on several nodes, so the comment on 150 steps, checked at 800 MHz, does not hold at 400 MHz. Kicks two periods apart, each read from one period after it, took 19% fewer kick time points at tt (10.6 against 13.9 CPU minutes) and moved the rows by 0.7% or less, but moved h at 400 MHz by 7% rms at tt and 9% at ss (27% on foot1_p) and the symmetry check of phase1_n from 7.1% to 13.5%. Kicks four periods apart read from two also moved h at 400 MHz by 7%, and moving every kick by a third of a time step moved it by 2.3%, so at 400 MHz h carries a few percent of numerical noise. On this machine the whole bench took 17.8 CPU minutes at tt and 13.2 at ss before either cut.
- Row control_noise is missed. The noise of the bias block and v_to_i enters the ring's current directly, and the loop removes it only below its tracking bandwidth. On the old design it gave 3.28 ps at 400 MHz at tt (jitter bench, commit d8f5585, extracted ring) and 2.75 to 3.67 ps over the corners (CI run of 2ef04ff), against the plan's 1.4 ps. By device at tt, everything upstream of M13 (the bias core, M19 and M11) set 47% of v_to_i's variance, the starve_n diode M71 17.9% and the starve_p mirror M72 6.9% (scratch estimate from the bench's own files). Row period_jitter stays met, with 1.64, 1.52 and 1.88 ps at 400 MHz at tt, ss and ff (jitter bench, commit 929323d, extracted ring). Still missed, best 1.53 ps at tt, 1.27 ps at ss and 1.81 ps at ff (attempt 3, jitter bench, extracted ring with schematic v_to_i and bias):
  1. A 10 kHz RC (R6, 4.8 Mohm res_high_po, and M14, pfet W 40 L 10, 3.4 pF) on the gate of M13, the constant-gm share, shorted by a transmission gate until a timer (M17, an eighth of the bias current, into M19) runs out about 0.8 to 0.9 us after enable (commit 4ab9206). 2.41 ps at tt, with period_rms 2.49 ps at 400 MHz. Kept.
  2. The same filter on the gates of M37 (the falling share) and M67 (the reference sink), with the six short switches in lvt (commit 931f387). 2.12 ps at tt, with period_rms 2.21 ps. The standard nfet switch was nearly off at 0.86 V at ss and 125 C through body effect, and the reference filter then held 1.74 mV when it engaged, against 0.37 mV with lvt. Kept.
  3. Three times the current in the starve_n side at the same L (M71, the trim segments and their switches as three fingers, M13 mult 45, M37 mult 75, M54 and M67 as three fingers off their unchanged diodes), with a 1 pF nfet capacitor (M30, W 11 L 11) that keeps starve_n's pole at 71 MHz (commit 929323d). 1.53 ps at tt, 1.27 ps at ss and 1.81 ps at ff, with period_rms 1.64 ps at tt. Node voltages are unchanged to the fourth digit, and v_to_i draws 0.27 mW more at tt. Kept.

  Scratch estimates from the bench's files gave 2.40, 2.11 and 1.537 ps for the three, within 0.7% of the bench. What is left is M71's own noise, the starve_p mirror M72 (116 uA, untouched), M53, M54 and M67. ff is the worst corner because g is 0.384 and 0.370 per volt at its lock points against 0.307 and 0.271 at tt. The same means at every corner would need the starve_p side at twice its current too, another 116 uA or 0.21 mW, which would take ring and v_to_i over the plan's 2.3 mW, or a slower starve node, which the ring and jitter benches' settling after a step (9 to 13 ns) would no longer fit. A fourth attempt has not been made.
- Two means of the design review were tried in scratch decks first and not taken, so they are not among the attempts above:
  - The starve_n diode M71 (W 1.7 L 0.6) and its starve_p mirror M72 at L 2.4 and L 3.0 (scratch DC decks of bias and v_to_i with the extracted ring held, tt, controls 0.5 V, vdd/2 and vdd - 0.5 V, trims 0, 4 and 7). No width matched over the range. At L 2.4, W 4.5 moved starve_n by +5.7 to +25.8 mV and W 5.0 by -13.9 to -3.4 mV, and at L 3.0, W 5.5 by +3.4 to +23.7 mV and W 6.0 by -12.8 to -0.5 mV. A shift of 10 to 20 mV is 5 to 10% of a ring foot's current and differs with trim, because a longer diode has a different Vgs(I) shape from the drawn L 0.6 feet, so the 1:8 mirror would no longer hold g and the trim steps. The diode stays W 1.7 L 0.6.
  - The bias core (M3 to M6, with M10 and the output mirrors M15 to M19) at 10 times the gate area (scratch copy of bench bias at tt, ss and ff, schematic). Start-up to 10% took 319, 745 and 387 ns against 81, 80 and 69 ns, and the plan allows 0.5 us. A kick device four times stronger gave 412, 196 and 438 ns with 32 to 76% overshoot and 1.3% left at 1 us, and 4 times the area gave 184, 270 and 211 ns. The constant-gm current moved -1.1 to -4%, and its rise from -40 to 125 C grew by 4 to 5%, which would move the ring's drift. Not kept, because with M13's gate filtered the bias chain's share of v_to_i's variance falls from 47% to 0.6% (scratch estimate).
- With the gate filters the ring's current settles within 0.1% 705, 905 and 512 ns after enable at tt, ss and ff, against 183, 197 and 152 ns before, and the filters engage at 894, 957 and 831 ns with a step of at most 0.13 mV (bench ring_alone_currents, commit 4e61a6a, schematic). The band search starts 600 ns after enable, so its first windows can see the ring's current still settling. With attempt 2 (586, 777 and 899 ns) this was under about 0.3% at ss and ff, against band steps near 10%, and the neighbour count at the end of the search is taken settled. It has not been estimated for attempt 3, and no row holds it. Bench bias still starts in 81.2, 79.7 and 68.8 ns (commit 4e61a6a, schematic).

## PFD and divider

- PFD pulses were 917 ps wide, because the reset-delay inverters at L 0.5 took 160 ps each. At L 0.18 the pulses are 416 ps.
- Releasing the divider's reset on a rising input edge would let the first TSPC stage update at the release rather than on a clock edge. The reset synchroniser is clocked on the falling edge. This was found by inspection and never seen in simulation.
- With both pumps as the PFD's load and its 4 fF wire estimates, the in-phase pulse was 550.3 ps at ss, over the 550 ps limit (pfd bench, ss). The reset-delay inverters went from L 0.18 to L 0.15, giving 373 ps at tt, 500.5 ps at ss and 293 ps at ff.
- The first PFD bench with real pumps held each pump's out and dump on one source, so every pump current reached the measured source whatever the switches did, and 0.009 uA read as the pump current (pfd bench). The dump node now has its own source.
- The first divider bench at the ring's highest frequency drove both inputs at 50% duty with out_p's edges (tt, uncommitted, extracted ring with the schematic divider). Every ratio was exact at 1223.77 MHz, but the ring's outputs are not symmetric at the top. out_p rises in 297 ps and falls in 177 ps, its duty is 45.7%, and out_n falls 38 ps before out_p rises. The sources now copy the ring's levels, edges, duty and skew at the corner (commit cd832ec). The divider needed no change.

## Clock buffer

- Clock buffer duty was 48.5%, since the input inverter, limited by the ring's load budget, rises 27 ps slower than it falls. The output PMOS went from 14 to 18 um, giving 49.6%.
- An early reading of the clock buffer's duty under mismatch, on the clock_buffer bench alone with an ideal ring-like drive, gave 48.99 to 53.41% over 30 samples at ss (one above 53%) and 46.48 to 51.46% at ss and -40 C (two below 47%). The nominal duty at ss is 51.09%, so the spread is not centred. The buffer was not retuned, because rows duty_cycle_low and duty_cycle_high are judged on the outbuf bench with the ring, which was not built then. The buffer was later redesigned (below). The output PMOS (M37, W 18) moves the duty by about 0.27% per um at tt.
- On the drawn ring the old buffer was far off centre at ss. With bias, v_to_i, the extracted ring, the divider's input stages and the pad driver at band 15, trim 7 and 0.855 V of control (800.5 MHz), it gave 53.75% nominal and 51.06 to 56.46% over 30 mismatch samples, 24 of them above 53% (scratch deck at ss, commit 4e51190). It read 51.87% at tt and 50.44% at ff. The ring's differential duty stayed within 49.61 to 50.32% in the same samples, so the ring was not the cause. A sensitivity run, with a 20 mV offset on each gate in turn weighted by the kit's threshold sigma, put 0.86 points of the buffer's 1.09% sigma on M4 and 0.42 on M2, the input n-channel devices (W 0.5, L 0.15). The kit's mismatch model gives such a device about 44 mV of threshold sigma, three times that of the W 1 p-channel device beside it, and the ring's rising edge climbs only about 4 mV/ps near the inverter threshold, so each input device moved its edge by some 10 ps. The buffer was redesigned, in four attempts (scratch decks as above, variants uncommitted unless named):
  1. A NAND set-reset latch, set by the rising edge of out_p and reset by that of out_n, with input n-channel devices of W 0.42, L 0.5. The duty was 60.42% at ss, 57.65% at tt and 55.85% at ff, because the latch output falls one NAND delay (110 ps at ss) after the other side rises. A fixed skew that moves by 4.6 points over the corners cannot be sized out. Not kept.
  2. Set and reset nodes driven directly, clock pulled up by a p-channel device on set_b and pulled down by an n-channel device on reset (reset_b inverted), with a weak latch that only holds them between edges. 51.36% at ss, 50.82% at tt, 50.45% at ff and 51.10% at ss and -40 C (near 770 MHz). Buffer sigma 0.71% by the sensitivity run, 0.4 points of it from each input n-channel device. Kept as the topology.
  3. The same on the falling edges, timed by the input p-channel devices, whose edges are faster. The input inverters' threshold (0.86 V at ss) lay above the crossing of out_p and out_n (0.73 V), so set and reset were both on around each crossing. Not kept.
  4. Attempt 2 with input n-channel devices of W 0.84, L 0.5, input p-channel devices of W 0.6 and wider set and reset devices. 49.29% at ss but 47.35% at ss and -40 C, where set_b rose so slowly through the W 0.6 device that the set device was still on when the reset device turned on (130 ps of overlap a period). With the input p-channel devices back at W 1 and the set devices at W 3 no overlap is left at any corner. The duty was 49.99, 50.25, 50.22 and 49.71% at tt, ss, ff and ss at -40 C, and the buffer sigma 0.36%, 0.20 points from each input device. Kept (commit 291c6bb).
- The wider input devices slow the ring's top band by about 1%. Bench ring at ss reads range_high 842.27 MHz against 850.47 MHz before (extracted ring, commits e3d9658 and 4e51190), against the limit of 804 MHz.
- In the first 30-sample run of bench outbuf at ss (commit 291c6bb), 8 samples stopped in the band search, because a 4 ns window at band 9 (about 480 MHz) held fewer than two rising edges. One more sample needed 1.206 V of control at the middle trim. The search now stops at band 10, reads the bands over 5 ns windows and searches the trim as well (commit 46284cf).
- In the next run (commit 46284cf) sample 9 needed 1.227 V at band 15 and trim 7, above the usable 1.21 V. That sample's ring reaches 798.0 MHz at the top of the usable range with the new buffer and 805.8 MHz with the old one (scratch deck with the sample's header), so under mismatch at ss the old buffer left 0.7% and the new one leaves none. No row holds the range under mismatch. The bench now goes to within 0.3 V of a rail and prints control_margin_mv, so the duty is still read at 800 MHz (commit e3d9658).
- At slow_cold the same sample's ring flattens out at 794 MHz near 1.5 V and runs 791.63 MHz at 1.41 V, so bench outbuf (commit 32f4444, which stops the control at 0.3 V from a rail when the ring cannot reach 800 MHz) fails that sample on its 1% frequency rule. 29 of 30 samples read 48.77 to 50.84% there (`make outbuf-cold`, Corner crossings).
- With the new buffer, deck clock_buffer read 49.20, 49.70 and 49.08% at tt, ss and ff (commit e3d9658) and 47.28% at slow_cold (commit 32f4444). Its drive had equal 200 ps edges and in_n the inverse of in_p, so the inputs crossed at mid-supply, above the buffer's input threshold at slow_cold (0.78 V), and set and reset were both on around each crossing. The drawn ring's outputs cross at 0.65 to 0.73 V at 800 MHz and lower in the lower bands. The deck's sources now copy the ring's edges at ss (500 ps rise, 320 ps fall, 46.3% at vdd/2, in_n half a period after in_p), giving 49.96, 50.34 and 50.16% at tt, ss and ff and 49.62% at slow_cold (commit 63e4cc4).

## Loop bring-up

The loop was closed on behavioural stand-ins first (benches/behavioural), then blocks were swapped for transistors: bias, buffer and filter first, then PFD, pumps and clock buffer, then ring, v_to_i and divider.

- The behavioural pump moved no charge. Its code sum lacked parentheses, so `v(code0)>0.9 + 2*...` compared against the whole sum. Each comparison is now bracketed.
- With a free-running behavioural divider the PFD saw a feedback edge just after it was enabled and pumped down for 16 ns, so the first cycles ran the wrong way and slipped. The stand-in divider now holds its count while reset is high, as the transistor divider does.
- The loop bench stopped on "time runs backwards". ngspice writes a time point twice at each breakpoint, and the edge finder refused equal times. Repeated points are now taken once, and time that really runs backwards still fails.
- The behavioural loop settles from a 2.4 ns start with a slow tail of about 1.5 us, the R1 x C1 zero at 100 kHz. The bench therefore runs 4.5 us after release.
- With every block on transistors the feedback ran 1% slow at the preset control voltage, and the phase error grew to 3.4 ns before it turned. The preset run held the ring with the divider and clock buffer but without the wire estimates of the level above. The preset now runs the whole analog core with the loop open, so the ring sees exactly the loads of the closed loop.
- The next run locked, but C1 still had to move 26 mV from its preset, and the phase error swung to -1.6 ns and stood at 338 ps after 4 us (row limit 100 ps). The preset measured the ring over its first 17 ns, while the ring's own start-up raises the frequency by about 0.3% within 50 ns. The preset now measures 16 periods from 70 ns, with the divider running as in the loop.
- The first phase error came out 2.97 ns for a planned 2.2 ns, since the divider's release waits for a falling input edge. The open preset run now also gives the time of the first feedback edge after release, and the reference is placed 2.1 ns ahead of it.
- The full transistor loop took about 14 CPU minutes per microsecond. The output clock now stays gated during acquisition, as the sequencer keeps it until the lock flag, and ngspice's bypass of unchanging devices is on. Together they save about 30%.
- With the preset measured from 70 ns and the reference placed from the open run, the reference still met the first feedback edge 1.35 ns early instead of 2.1 ns, so the bench refused the run. The ring starts from its metastable point, and the reference edges at 0 ns in the open run and at 18.5 ns in the closed run set different start-up phases. The reference now stays low until release in both runs, so the two are the same up to release.
- Row lock_typical was still unmet at tt after these changes. Over two runs the loop locked every time, but the phase error was 338 ps (start 2.97 ns, 4 us), then 189 ps (start 1.35 ns, 4.5 us, a start the bench refuses) after the last 20 cycles. The error stalls instead of decaying, because the ring's frequency keeps creeping up. At a fixed control voltage the open core runs 799.97, 800.26, 800.86, 801.23 and 801.51 MHz at 70, 150, 300, 500 and 770 ns, while starve_n and starve_p stay within 40 uV. In a run of the ring alone the floating bottom plate of an off band capacitor (cap1_p3) rises from 0.39 to 0.50 V on average over 1 us, with its minimum near -0.4 V, so the switch junction rectifies the ring's swing and the effective load drifts. Tracking a drift of 0.3 MHz a microsecond takes 190 ps of static phase error at 14 uA into 75 pF. The fix is to hold the off-state plates inside the rails through a weak bias, so that no junction conducts.
- A first fix held each off plate near mid-rail through a weak PMOS (W 0.42, L 4) to vdd and a weak NMOS (W 0.42, L 20) to vss, gated by the band bit. In a 1 us run of the ring alone the creep was gone (period flat within 0.005%, plate between 0.31 V and about 1.55 V), but band 14 at 0.87 V fell from about 818 to 661 MHz. The long channels put about 36 fF of gate-drain capacitance on each plate, which holds the off capacitors nearly on. The change was not kept. The bias needs a high resistance with little capacitance, for example a short device held near its threshold.
- The fix that was kept moves each band switch to the ring node's side, with the capacitor from the switch to vss. An off capacitor then has no floating plate, and the ring node sees only the off switch's drain. In a 1 us run of the ring alone band 14 at 0.87 V held its period within 0.003%. Because an NMOS switch passes a high level poorly, the on capacitors load less than before, and the band floor rose from 366 to 459 MHz. The unit capacitor went from 1.5 to 2.1 um square, which brought the floor back to 360 MHz (ring_tuning at tt).
- With the band switches moved, the loop locks at tt to 65.6 ps over the last 20 cycles from a 2.05 ns start, and at ff to 5.8 ps (`.ci/run` on a clean clone). Row lock_typical is met. At ss no band reaches 800 MHz within the usable control range, so row lock stays open.
- Device bypass, turned on above to save CPU time, made the loop settle in steps, so the 65.6 ps of row lock_typical partly measured a numerical stall (finding 25 of the design review). Every loop bench deck now runs with bypass off, and the settling run counts stall cycles.

## Loop bench

The loop bench runs the specification's split at N = 16 (a settling run with the ring, v_to_i and divider behavioural, then ten reference cycles on transistors alone), and two whole transistor step runs of 1.5 us compared with the model.

- The bench first printed the signed worst count error of its two ten-cycle runs, which the `max = 0` of row lock_count would pass at one count short. lock_count_error is now the largest magnitude of the two, and the signed counts are printed beside it.
- Row frequency_step_agreement was first missed, at 37.7% at tt and 40.8% at ss against 20%, with the phase step at 9.0% and 10.6% (loop bench, tt and ss, ring before its last changes, model as characterised). The attempts were first computed again from the saved waveforms of those two runs with the bench's own code, then run in the final runs:
  1. Kept. The model's ring near the preset was off, and the open runs never see a standing charge. The characterised table gave 195.4 MHz/V at the tt preset where the open runs of the whole core gave 209.1 MHz/V (136.5 against 151.0 at ss), because the table has a point every 0.3 to 0.4 V. In lock the proportional pump also leaves 0.96 fC a cycle on the control node at zero phase error (0.93 fC at ss), and its mean current across R1 raises the ring by 272 ppm (233 ppm at ss) over the open core. Fitting the ring's slope to the open runs and its frequency to the open core plus that shift gave 14.2% at tt and 15.1% at ss, with the phase step at 2.4% at both.
  2. Not kept. The integral path's standing charge from the C1 moves of the lock runs (-64 aC a cycle at tt), in place of the 20 aC bound of row pump_charge_mismatch, changed the figure by under 1%.
  3. Kept. In the lock runs the proportional pump moves 15.26 uA times the phase error at tt (19.53 uA at ss), where its DC table at the preset code reads 12.89 uA (16.34 uA), and the transistors' frequency step turned sooner and peaked lower than the model's (413 against 454 ps at tt). Scaling the model's proportional acquisition tables by that ratio gave 4.1% at tt and 3.1% at ss. The phase step rose to 6.4% and 7.5%, since its 2 ns pulses see the DC current.

  On the frozen ring (ff on the final schematics, tt and ss on the v_to_i before its last trim switch change) the characterised model already had the open core's Kv within 2%. Unfitted it gave 25.7%, 24.3% and 30.3% on the frequency step at tt, ss and ff and 4.5 to 6.0% on the phase step. With both fits it gives 2.9 to 4.3% and 6.2 to 6.7% (loop bench, tt, ss and ff). Since finding 27 of the design review the two rows are judged on the model from block benches alone, and both fits are only printed beside them as diagnostics (commit b6d7f24, and Model below).
- The settling run's largest time step was raised from 25 ps to 50 and 100 ps, and its stand-in ring's outputs were held still, to cut its 20 CPU minutes. The quiet outputs changed nothing (lock phase 23.18 ps against 23.20 ps), but the larger steps moved every figure, with the lock phase at 47.6 ps (50 ps steps) and 32.2 ps (100 ps steps) and settling to 50 ps at 4.04 and 2.72 us against 3.28 us. At 15 ps steps the lock phase was 21.3 ps and the settling times were unchanged, so 25 ps is kept. These five settling decks ran by hand on the tt deck of an earlier run, outside signoff's start-up file, so they compare with each other only.
- The settling run now takes steps of up to 100 ps with the truncation-error factor trtol at 1 (commit a63cd38). Its stand-in ring has no edges, so only the PFD and pump pulses need short steps, and at the default trtol of 7 the larger steps had moved every figure (above). By hand on the tt settling deck of a loop bench run (tree of commit 4fcd26c, under signoff's start-up file), against a reference at 25 ps with reltol 1e-4 and trtol 1 (lock phase 31.32 ps, 50 ps reached at 3.76 us, 666 thousand iterations):
  1. 25 ps at the default tolerances, as the bench ran it: lock phase 33.71 ps, 3.78 us, 518 thousand iterations.
  2. 200 ps at the default tolerances: 4.55 ps, 2.92 us, every edge within 102 ps of the reference. Not kept.
  3. 200 ps with trtol 1: 27.78 ps, 3.66 us, every edge within 9.4 ps, 165 thousand iterations. Not kept.
  4. 100 ps with trtol 1: 28.78 ps, 3.70 us, every edge within 5.7 ps, 220 thousand iterations. Kept.

  In the bench at ss (`signoff sim`, commit a63cd38's tree) the settling run then took 3.51 CPU minutes, with the lock phase at 48.98 ps and 50 ps reached at 4.06 us, against 51.2 ps and 4.12 us at 25 ps in the CI of 9c748cc. The same means do not serve the runs with the ring on transistors. A phase step run at 100 ps steps drifted up to 1.46 ns from the 50 ps run, because the coarser step moves the ring's frequency away from the preset that the open runs found at 50 ps.
- The bench's wall time is still missed. The aim is about 45 minutes a corner with two ngspice processes, and a corner took 58 to 62 minutes with the machine loaded as CI would load it (loop bench, tt, ss and ff, best 58.4 minutes at ss). The two step runs alone take 46 to 54 CPU minutes, and with the settling run's 20 minutes two processes cannot finish under about 50 minutes. Attempts:
  1. The runs overlap on two processes, with the settling run beside the preset and the phase step, and the frequency step and lock runs after them. Kept.
  2. A coarser time step and quiet outputs in the settling run (above). Not kept.
  3. KLU in place of Sparse in every transient deck of the bench and of the characterisation, and the settling run's stand-in ring with its outputs held. Kept. Over 30 ns of an open run at tt KLU gave the same ring edges to 1e-4 ps, 1.6 times faster; held outputs gave the same settling trajectory to 0.1 ps over its first microsecond at tt, 18% faster. In the CI run of 2a63a3f the bench took 77 to 82 CPU minutes a corner (113 to 119 before), the two step runs 40 to 45 together (46 to 54 each before), and 54 to 59 wall minutes a corner, with every figure as before except the frequency step at ff (4.2% against 4.3%).
  4. Four one-thread workers, with the settling and step runs at N = 8, the ten-cycle runs at N = 16 and the characterisation four wide (commit b6d7f24). Kept. At tt the bench took 78.65 CPU minutes and 30.83 wall minutes on a machine loaded to 10 to 12 on 8 cores (tree of commit 35dd227, extracted ring), against the new budget of 90 CPU minutes with its longest chain under 30 wall minutes measured alone. The run across the step to tracking, 7.8 to 11.8 CPU minutes in the loop bench at tt and ss (commits 1a4050f and ff3851b), was not part of it. The bench has not been measured alone, and its CI figure comes from the CI run at the end of this work.

  After attempt 3 the bench was near its floor on two processes: about 40 CPU minutes a process a corner, which CI's load stretches to 54 to 59 minutes. No further cut was found that keeps the runs as the plan fixes them (two 1.5 us step runs, a 4.5 us settling run, 25 ps steps); what would help is a cheaper whole core, whose divider holds 302 of its 873 transistors.
- Reruns of the bench at tt and ss on the final v_to_i were stopped at 21:51, after they had reached the phase-step and settling runs, to free the machine for the CI run, which runs the bench at every corner on the final schematics.
- The full transistor settling run at tt (the make target) was stopped 50 minutes into its 4.5 us run to free the machine, and gave only its preset (band 12, trim 5, pump code 12, 0.9075 V, 799.975 MHz, open-core Kv 217.7 MHz/V against 220.8 MHz/V in the model). The target gave no settling figure from these two starts. A second start of `make loop-full` at tt (22:05) was stopped at 22:45 to leave the cores to the CI run, again after its preset (band 12, trim 5, 0.9075 V).
- With KLU `make loop-full CORNER=tt,ss,ff` (commit 2a63a3f) ran all three corners at once in 62 wall minutes, 54 to 66 CPU minutes a corner. The whole transistor core settled from 2.2 ns to 27.5, 51.9 and 13.3 ps over its last 20 cycles at tt, ss and ff (row lock: 100 ps), against 20.2, 37.4 and 8.3 ps from the split's settling run in CI, and reached 50 ps at 3.58, 4.14 and 2.84 us against 3.18, 3.60 and 2.76 us. The split's behavioural v_to_i, ring and divider thus read 27 to 37% less final error than the transistors; why has not been looked into. Both meet the row at every corner.
- The ten-cycle runs first took their N = 16 lock state from the model run from the open core's preset (scratch run of the loop bench at tt on the characterisation of commit 5fe2351, model). The ring's table put it 1356 ppm fast there, the model had not settled in 300 cycles, and the bench stopped. The offsets in lock (C1 and the buffer against control, and the phase) do not depend on where the ring runs, so the model now settles from its own lock point.
- With the settling run at N = 8 and the model's charge tables, lock_phase_ps at tt came to 67.02 ps, against 20.8 ps at N = 16 in the CI run of 2ef04ff (loop bench, tree of commit 35dd227, settling run with v_to_i, ring and divider behavioural). Rows lock_typical and lock (100 ps) are still met. The model settles alike at N = 8 and 16 (3.2 us to 100 ps at 485 kHz), so N is not the cause. With the charge tables the chosen code is lower (8 against about 11), and the integral pump's small-signal gain rises less over its DC current (1.1 times) than the proportional pump's (1.34), which moves the effective zero down.
- The first run across the step to tracking started from the preset, not from the settled state, and its phase error drifted by -2 ps an edge before the step, which hid most of the jump (tracking_step 11.1 ps, tt, uncommitted, extracted ring). The run now starts from the settled state of the split's settling run, exactly as the ten-cycle runs do, and compares 4 edges before the step with 16 after it, which also cut the run to 477 ns.

## Model

- Ring characterisation first ran one transient per band group, stepping control, band and trim. A step left the ring 0.15 to 0.35% off for more than 10 ns (ring characterisation deck, schematic). Band 15 at 0.9 V read 865.3 MHz just after a step up from 0.2 V and 869.7 MHz after a step down, against 868.35 MHz settled. Each point now runs from its own operating point.
- The same sweep with the real divider on every point would have cost about 450 s a corner, because the divider takes 4.5 of the 5.4 CPU seconds per 20 ns. The free-running sweep is now scaled by the divider's load, measured at 9 points (0.5 to 0.9% with band, under 0.04% with control).
- Ring decks started from their operating point with the ring free took 192 000 iterations (230 s) for the divider's operating point at the ring's metastable point. An .ic on out_p and out_n brings it to 757.
- All DC figures in one deck with an op a point took 392 s, and 500 s as DC sweeps, because pump_integral and pump_modulation need dynamic gmin stepping at every point (about 1400 Newton iterations each, which tolerances and iteration limits did not change). One deck a block, with five held voltages, six codes and the DAC at mid-supply only, takes about 60 s.
- Pump currents from a transient staircase of 60 ns a state were not settled, and tracking currents read up to 8 times high at 0.3 V. The staircase was abandoned for DC decks.
- Divider delays from two dividers at 400 and 800 MHz cost 120 s. One divider at 800 MHz, with the delay taken as under one input period, costs 11 s.
- The linear check against the edge model with the PFD's half-period delay as a Pade state was worse than without it (3.1% of the step against 1.9%, model tests). The averaged loop is read half a period later instead, since the edge model's pump charge lands at the start of each period.
- The model first applied every pin at the reference's rising edge except fire, while the RTL moves raise, chop, the modulation enable and the modulation code on the falling edge, so those four acted half a cycle early in the logic bench. Both edges of every segment moved alike, so no net charge followed. The model now applies them at the falling edge.
- The first characterised tt parameters made the logic bench fail two checks, band_edge (-1.12% against 0.05%) and standby_relock (+1.04e-03 after relock), so the committed tt parameters stayed the typed-in ones until the causes were found (Model bench, below).
- The characterisation took the pumps as DC currents and the PFD as pulse widths only. By transient, with the PFD driving both pumps at code 10 in acquisition and their outputs held at 0.9 V, the proportional pump delivers 13.3 to 13.6 uA per unit phase at +-20 ps, 12.4 to 12.8 at +-100 ps and 10.5 to 11.0 at +-1 ns, against 9.92 uA DC. In tracking it gives 1.63 times its DC current at +-20 ps and 1.24 times at +-1 ns at 0.9 V, and 2.3 to 2.5 times at 0.5 V (hand decks, tt, schematic blocks, commit d8f5585). The fits from the loop's own transistor runs had hidden this (finding 27 of the design review). The characterisation now reads the charge of each comparison by transient at codes 4, 8 and 16, in both modes, at three held voltages and at phase errors from +-20 ps to +-1 ns (commit 5fe2351). The engine runs the pump that owes charge after the PFD reset for as long as its DC current takes to deliver the excess (commit dee6794), and the linear analysis takes the gain across +-50 ps, where the fired integral pump's charge stands clear of the transient's error (commit 35dd227).
- The feedback edge from an inverter like the divider's output reaches the PFD's pin 82.7 ps after its source (hand decks, tt, schematic). With the source edges at the nominal phases, zero phase was really +83 ps, and the in-phase charge read 1.48 fC instead of about 0.3 fC. The decks now take the driver's delay from a short run first, place the source edges by it and read the phase at the PFD's pins.
- Fixed steps of 20 ps put the charge at +-20 ps 5% off a finer fixed-step reference, and 200 ps steps with the default tolerances up to 10% off (hand decks, tt, schematic). trtol = 1 with reltol 3e-4 in acquisition and 1e-4 in tracking, where the fired integral pump moves only a few aC, keeps the slopes within 1 to 2% of the reference at a fifth of its cost.
- Source stepping (gminsteps = 0) was taken in the filter and modulation decks to save CPU, because at tt every printed figure agreed with true gmin stepping to 5e-4 and the decks took 55 and 36 CPU s against 158 and 93 (commit 5fe2351). At ff (-40 C) it failed at every operating point, and ngspice took each point from a transient and printed it as DC. The loop bench then stopped at its N = 16 lock state on "the model has not settled from its lock point", when the model had settled at a phase error of -2366 ps (loop bench, ff, commit 4c48993). Leakage into C1 read 0.36 to 2.7 uA where true gmin stepping gives under 0.1 nA, R1 in acquisition read 16.87 against 17.71 kohm, and the preset currents were up to 4% off. The loop bench's ss run of the same commit had the same fault, so none of its figures stand. The saving is withdrawn. Both decks are back on true gmin stepping, and the characterisation fails any deck whose operating point came from a transient (commit 889e6eb). The filter deck now runs as DC sweeps with the control node following C1 through a behavioural source, so each point starts from the last. It reads the same leakage, R1, preset currents and capacitances as the deck of one operating point a voltage, within 0.3% at ff, in 127 CPU s against 158 at tt (commit 5bbc0ad).
- At ss the characterisation stopped on band 0 at 0.2 V, which gave two rising edges in a window of three of its periods at 260 MHz (ring table deck, extracted ring, loop bench at ss before commit 4c48993). Points below the usable range now get twice the window. About 10 CPU minutes of the characterisation were lost.

## Model bench

- The characterisation fitted the preset as I = G (Vp - V) from currents at vdd/3 and 2vdd/3, which gave 0.954 V at tt (0.900 V at ss, 1.004 V at ff). The T-switches are not linear (0.71 mS below mid-supply, 0.45 mS above), and a sweep puts the zero at 0.899 V. The model's search then centred every lock point about 54 mV high, and the logic bench failed band_edge (model, tt). The preset is now swept over nine voltages, with its voltage at the zero crossing and its conductance the smallest chord, the slowest approach.
- K_mod was first refitted to 8500 on Parameters with the wrong preset voltage. After the preset fix the spread error was -4.4 to +0.9% (model bench, tt, ss and ff), and 8650 centres it.
- The first band-edge targets took one target per end from the search emulated without the count's phase. The RTL's count often tipped the choice to the neighbouring code, so the lock points stayed within about 35 mV of the preset voltage, and at ff the emulated bottom target (398 MHz) failed calibration (cause 1), which voided every figure of that run (model bench, ff). Targets are now kept within 400 to 800 MHz and a count inside the failure limit, six are tried at each end 10 mV of lock point apart, and the most extreme lock point the RTL reaches is kept.
- With the centre correction at -2 counts the phase error at the step to tracking reached 54.6 ps at ss and N = 8, against the plan's 50 ps (model bench, ss). At -1 count it is at most 39.0 ps.
- The temperature ends first ran the full ring decks (five controls and the trim points) at both ends, about 60 s of analysis each and four of them at tt, and the tt run took 778 s. They now run every band at the three usable-range controls with the corner's trim steps, and the next tt run took 708 s.
- Cached pin handles, a timer from rising edge to rising edge for long waits, and one timer a period in the core loop changed the cosimulation time by 0 to 15% in single runs, within the run-to-run spread, and were not kept. Most of the cost is Icarus and the per-cycle model step, and each process spends about 5 s starting.
- In the logic bench's standby_relock case with the trim held two codes off, the test released OVERRIDE after the relock checks and before it read the frequency. The trim stepped back two codes (about 2.6% of frequency) in acquisition, and the loop was still recovering when the frequency was read (+1.04e-03). The release now follows the frequency check.
- With the new ring in the Parameters, the logic bench's calibration_fails check "no lock flag with no band" failed. Its fixed target of 250 MHz lay within 4% of band 0 at 0 V (260 MHz in the model), and the model's pumps still sink with the control node below 0 V, so the loop locked on the rail. The targets are now a fifth beyond what the ring reaches at the rails (1.2 times band 15 at trim 7 and vdd, 0.8 times band 0 at trim 0 and 0 V), computed from the Parameters.
- With the transient charge tables, the model bench gave a tracking bandwidth of 11.89 to 13.09 kHz and an acquisition bandwidth of 546 to 601 kHz at tt, so row tracking_bandwidth (6 to 10 kHz) was missed in every case (model bench on the parameters of commit 5fe2351 with the gains taken at +-20 ps, model). The proportional pump's small-signal gain is 1.3 times its DC current in acquisition and 1.5 times in tracking, and window P's forced DC current cannot see it. The calibration constant's reset value (PUMP_CONSTANT_RESET) went from 1030 to 705, a factor of 0.685 that leaves equal room under 10 kHz of tracking and over 350 kHz of acquisition at tt (commit bc65c77). On the loop bench's tt characterisation the model bench then gave tracking 7.97 to 8.91 kHz, acquisition 374 to 414 kHz, phase margin 64.0 to 74.2 degrees and cold start 11.26 to 17.50 us (model bench run outside signoff on the tree of commit 35dd227 with the new constant, model). ss and ff have not been run on their own.
- With the constant at 705 and the quiet v_to_i merged in, row acquisition_bandwidth was missed at ss with 333.8 kHz, while tracking reached 9.84 kHz at ff (model bench at tt, ss and ff, commit 3983d53, model). The acquisition to tracking bandwidth ratio of a case came out near 44 with the transient tables, against about 49 with the DC tables. The calibration picks pump codes 5 to 7, so one code step moves both bandwidths by 15 to 20%, and at a fixed code the cases of one corner still spread 17 to 25% in Kv over N. Each case's tracking bandwidth then had to fall between 350/44 = 7.95 kHz and 10 kHz, a range of 1.26, while the cases spread 7.61 to 9.84 kHz, so no constant could meet both rows. We first tried the constant alone in the model bench's cosimulation on that run's parameters (model): 680 gave tracking up to 9.73 kHz at ff with acquisition down to 374.8 kHz at ss, and 650 with R2 at 1.5 times its value left acquisition at 352.2 kHz at ss, because ff fell to code 5 while ss stayed at code 6. R2, the segment of R1 shorted in tracking, went from 10.4 to 18.2 kohm (W 1.41, L 44.8 to 78.4) and the constant to 650 (commit 43f8b2f). R2 sets acquisition alone and window P runs through the tracking segment, so the codes and tracking do not move. On the same parameters with R2 scaled the model bench gave acquisition 379.6 to 543.5 kHz, tracking 6.72 to 8.93 kHz and phase margin 57.3 to 61.5 degrees over tt, ss and ff (model), and the model bench at ss on its own characterisation met every row (acquisition from 380.0 kHz). The loop bench at tt then stopped with "the phase error is still over 50 ps at the last edge" (commit 43f8b2f, settling run at N = 8). The larger R moved the loop's zero down by 1.36, and the slow closed-loop pole with it: the error fell from -345 ps at 1.3 us to -111 ps at 3.3 us and ended at -81 ps, against 50 ps reached at 4.3 us before. Not kept.
- R1 went to 8.5 kohm and R2 to 12.7 kohm (L 35.8 and 53.8), so the acquisition R stays 21.2 kohm, and the constant to 660 (commit 5ddfbf1). Window P counts across R1 alone, so the shorter R1 raises the codes by about 1.25 (7 and 8 in place of 6, which also halves the share of one code step), tracking stays where the calibration puts it, and acquisition rises by the same 1.25 with its zero unmoved. The loop bench picks its own preset code for a 500 kHz acquisition crossover, so its runs see the same acquisition loop as before. On the model bench's parameters of commit 3983d53 with R1 scaled (cosimulation, model) it gave acquisition 374.4 to 507.4 kHz, tracking 7.24 to 9.47 kHz, phase margin 54.5 to 63.9 degrees and cold start up to 17.88 us over tt, ss and ff, with window P's differences about 0.8 of their old values, still over the sequencer's floor of 40 counts.
- The settling run moved back to N = 16, because at N = 8 it still read 67 ps over its last 20 cycles at tt and reached 50 ps only 0.2 us before its end (loop bench at tt, commit 3983d53, behavioural v_to_i, ring and divider). The step runs stay at N = 8.

Still missed on the model bench, with no attempt made yet:

- Stretch row relock_fast (4 us) is missed at tt (4.12 us) and ss (4.32 us) and met at ff (4.00 us). The relock spends 30 cycles in preset, about 84 in the relock count and its division, and one 64-cycle lock window after an 8-cycle wait. A 20-cycle preset would leave C1 about 110 mV short after a standby on a rail at ss, against 43 mV with 30 cycles, by the model's slowest preset chord. It has not been run.
- Stretch row spectral_peak_stretch (17 dB) is missed at every corner, best 15.84 dB at ff, as finding 3 of the design review expects of a linear triangle.

## Power bench

The power bench runs the whole core on transistors with the extracted ring at N = 16, in tracking with the spread at +-0.5%, from the open core's preset and the model's state in spread, and averages each block's own supply current over 32 reference cycles.

- The search for the modulation code that gives +-0.5% in the model first ran codes 64 and 128 and stepped towards 1% peak to peak. At code 128 (1.41% peak to peak at tt) the phase error's swing of about 18 ns, on top of the model's standing offset in spread (next entry), left a reference period without a feedback edge, and the search stopped (model on the committed typical parameters, run outside the bench). The search now starts at codes 40 and 64, under the 1% that the spread needs at every corner, and takes secant steps, which gave code 91 (1.004%) at tt.
- In tracking with the spread on, the model settles with a mean phase error of about -7 ns, with the triangle's swing of 13 ns about it (model on the committed typical parameters). The model takes the 20 aC bounds of rows pump_charge_mismatch and modulation_charge as standing charges into C1, and the integral pump, firing one cycle in 16, returns them only at that phase. The transistor run starts from this state, so its phase error over the window (-0.73 to -0.88 ns, within 41 ps of the model's, power bench at tt on the extracted ring and schematic blocks) carries the model's offset, and 0.8 us is too short for the transistors to move it. The power is not affected, because every pump steers a constant current.
- Row power is missed, with 8.850 mW against 6 mW at tt (power bench, commit 3111b08, extracted ring and schematic blocks with the logic from the flow). The analog blocks take 3.381 mW, under the 4.5 mW that the plan gives them, and the logic 5.470 mW from the flow's report_power, against 0.6 mW. The flow sets an activity of 0.1 on every input and propagates it through every register. The run of commit d43d688, with the flow's earlier floorplan, gave 8.588 mW, of which the logic took 5.208 mW. Two readings of the routed design of the run of 3111b08 in OpenSTA at tt, outside the bench and with no design change, bound the logic in lock:
  1. Activity from an RTL simulation of karvel_control around the model (the run's tt parameters) in tracking at N = 16 with the spread at +-0.5%, counted over 1024 reference cycles and set on the Q pin of every flip-flop whose register it names (563 of 570), with the inputs static except the count bus. The logic takes 3.819 mW (clock network 1.424, flip-flops 1.181, combinational 1.215), 7.20 mW in all.
  2. Every input and register static, the clock alone. The logic takes 2.578 mW (clock network 1.424, the flip-flops' clock pins 1.154), 5.96 mW in all, which no activity goes below.

  Over the same 1024 cycles 497 of the 563 flip-flops never change, so most of the clock's share is spent on registers that hold codes, counts and settings in lock, and the combinational share comes mostly from the lock detector, whose counter result and error arithmetic toggle every cycle. The row needs less logic power in lock: clock gating of the held registers with the kit's clock-gate cell, a quieter lock detector, and the activity of the operating mode in the flow's power report in place of the 0.1 default. These needed changes to the RTL and the flow, which the clock gating and the flow's activity of tracking then made (Logic through the flow). Row power is now met with 4.267 mW at tt: the analog blocks take 3.698 mW and the logic 0.569 mW (CI of e529226, and the same figure in the CI of 2d0cbf7, extracted ring and schematic blocks with the logic from the flow).

## Logic

- Cold start at N = 8 first took 19.6 us against the 20 us limit, with trim windows twice the band's length and a 7-cycle gap between windows (logic bench, model at tt). The trim now uses the band's window (16 cycles at N = 8), the counter's result is read combinationally on its last drain cycle (a gap of 5), the return leg of window B runs as one signed pulse with the slew (20 cycles saved at every N), and the acquisition wait is 8 cycles. Cold start at N = 8 is now 17.84 us. Sharing window P's down count with window B's first was not taken, because the forced 15 uA loads the buffer by about 15 mV, some 5% of window B's step.
- The slew left acquisition +0.16 to +0.19% high at every N, because the ring's gain falls with control and the mean of the two B counts lies below the frequency at C1's start (logic bench, model at tt). A fixed correction (TIMING bits 27:20, -2 counts) brought it to -0.15 to +0.02%. The plan's 0.1% is not reached, because one cycle of the 30 uA leg is about 0.17% at g = 0.22 and a count is 0.1%. The bench holds 0.25%.
- With a 100-cycle wait from the lock flag to tracking, the phase error at the step was 37 to 101 ps (logic bench, model at tt). Most of it is the divider's 0.45 ns delay from its release. The wait is now 200 cycles, which leaves 0.4 to 5.3 ps at tt.
- The bench first missed three planted slips (farther band kept, slew sign swapped, no replay at relock), because the trim and the relock count covered for them at tt. It now checks the band choice against the nearest band at mid-control, the frequency where acquisition starts, and the replayed cycles with a long stored slew.
- The planted APB slip first crashed the bench, because the model refuses N = 0, and a fault run counts a crash as no catch. Refused pins are now kept as failed checks.
- Two bench faults were met on the way. A second Loop in one test started a second clock and a second loop around the model on the same RTL, and a hot standby started before the enable pin had fallen missed the model's fast path and cost 36 s.

## Logic through the flow

- The first run of karvel_control through the stock flow (flow bench, RTL of commit 4e51190, utilisation 40%) missed setup by 3.65 ns at the slow corner (ss, 100 C, 1.60 V with the 5% derate). Two paths in the sequencer were too long for 20 ns. One ran from the counter's result through the band search, where the chosen code's error was a second subtraction after the choice, to the failure flag, the timer and the state (24.0 ns). The other ran from the window B counts through the centre error, its magnitude, the 16 x 13 multiplier and the calibration divider's first add (about 22 ns). The search now picks the error from the two distances it already has, which is the same function. The divider's operands are registered for one cycle before their product is loaded, so each division ends one reference cycle later (relock 3.94 to 3.96 us in the logic bench, cold start unchanged).
- Registering the product in place of the operands left 0.27 ns at the slow corner after routing, with -0.44 ns in the flow's estimate after global routing. With the operands registered the routed slack is 0.75 ns (flow bench, commit eb3f30e).
- At 40% utilisation and a placement density of 0.6 the detailed router took 8 minutes on the first RTL and 16 on that of commit eb3f30e, where 7 of the 16 went on one pass over 16 met1 shorts and spacing faults between crowded pins. At 30% and 0.5 the same RTL routed in 7 minutes, the whole flow took 14 minutes on two cores, and the slack at the slow corner went from 0.75 to 0.65 ns.
- The logic's power missed the plan's 0.6 mW by far. The flow bench at commit f323948 gave 5.47 mW at tt with every input toggling 0.1 times a period, and 3.19 mW with the inputs idle, because all 570 flip-flops were clocked every cycle through a tree of 74 clkbuf_16. Six clock gates now hold the registers that stay still in tracking (501 flip-flops, 69 run free), and flow/flow.py takes the activity from a gate-level run of the routed netlist in tracking with the spread at ±0.5%. Attempts, each a flow/flow.py run on this machine beside other work, power from four triangle periods of that run:
  1. The gates with the stock clock tree (RTL of commit 1fcf02b): 0.697 mW (clock 0.371, sequential 0.181, combinational 0.145), 3.77 mW with the assumed activity, setup 0.55 and hold 0.15 ns, no route violation. CTS balanced the free-running branch against the gated subtrees with 12 clkbuf_16 delay buffers of about 9 µW each.
  2. CTS_BUF_LIST clkbuf_8: 0.590 mW (clock 0.261), setup 0.66 and hold 0.083 ns.
  3. clkbuf_4: 0.533 mW (clock 0.207), setup 0.30 and hold 0.098 ns. Kept (commit 78d7737). A list of clkbuf_2 and clkbuf_4 built the same tree of clkbuf_4.
  4. clkbuf_2: 0.520 mW (clock 0.195), but the band search's path to the failure flag missed setup at the slow corner by 0.4 ps.
  5. clkbuf_4 with -no_insertion_delay (CTS_ARGS): no delay buffers and 0.490 mW (clock 0.163), but the half-cycle path from the calibrated spread code through the triangle's multiplier to the falling-edge code pins missed setup by 0.59 ns at the slow corner. -delay_buffer_derate 0 changed nothing in this version (the same 17 delay buffers).
- The kit's gate cannot stand in the RTL as a latch. The logic bench maps the RTL and counts any latch as a failure (a behavioural latch gave $_DLATCH_N_ and sky130_fd_sc_hd__dlxtn_1, and dlclkp would be caught the same way), and a falling-edge flop without a reset stays unmapped ($_DFF_N_). The RTL's gate holds its enable in a falling-edge flop with a reset, and the flow reads its own file with sky130_fd_sc_hd__dlclkp_1 in place of it. The RTL's gate asks its enable half a period earlier than the kit's, so the APB registers' gate opens on psel, which is up from the setup phase.
- The first gate-level run wrote no VCD ("dumping is suppressed"), because cocotb's runner starts vvp with -none when no waves are asked for, and with -fst when they are, which read_vcd cannot read. The harness now swaps -none for -vcd on runs that dump.

## CI

- The first whole CI run of this configuration (`.ci/run` on a clean clone of commit 7acb4ee, `signoff run -j 8`) ran up to 16 ngspice processes on 8 cores, because every command bench may run two. The ring bench, which takes 11 to 14 CPU minutes alone, took more than its 30 minutes at tt and ff and was stopped by signoff's time-out, so rows range_low, range_high, band_overlap and band_hold had no figure there. At ss it finished in 21.4 CPU minutes with the figures of the bench's own run to the last digit. The ring's time-out is now 60 minutes, the loop's 150 and the model's 45, and the configuration lists the longest benches first so that they would start first (they did not; see below). The CI run took 106 minutes (6349 s, 603 CPU minutes) against the aim of about 60, with every other built row met and the three planted faults caught. The loop bench sets the wall time (76.7 to 87.7 minutes a corner in that run).
- The order of the benches in the configuration does not decide which runs start first: signoff starts them in the order of the locked rows that need them. In the CI run of 2a63a3f (`signoff run -j 8`) the first eight runs were ring and model at every corner and loop at tt and ss; loop at ff, the ninth, started when the first model run ended, 12.8 minutes in, and ended last, 66.4 minutes in. The three faults then took 551 s, mostly the model bench rerun at every corner for row tracking_bandwidth.
- The first CI run with the drawn ring (`.ci/run` on a clean clone of commit b0d7693, started 09:42) passed the tests and ended SIGNOFF PASS on the ring's own configuration, with the range, model and ring_alone_currents rows met at every corner. Its jitter bench, which had run in 25 to 28 wall minutes a corner alone, ran past its 40-minute time-out at every corner beside the loop and model runs (about 12 processes on 8 cores), so row period_jitter would have had no figure. The run was stopped at 63 minutes, the jitter bench's time-out raised to 120 minutes and the model's to 60, and CI run again on commit 2ef04ff, which ended SIGNOFF OPEN with exit 0 in 95 minutes, every built row met and the four faults caught.
- signoff starts the jitter runs before the loop runs, because row period_jitter precedes the lock rows in the locked limits. With `-j 8` the loop at every corner therefore starts only when the ring runs end, about 20 minutes in, and the loop sets the end of the run.
- CI time against the aim of about 60 minutes, attempts:
  1. Time-outs of 60, 150 and 45 minutes for the ring, loop and model benches, and the longest benches listed first (commit 66f2d61). The ring no longer timed out; the order had no effect (above). The landing CI run of b8996c6 passed in 5259 s (88 minutes).
  2. The loop bench's runs overlapped on its two processes (see Loop bench, attempt 1), before the first CI run: 106 minutes (6349 s) in the run of 7acb4ee.
  3. KLU and the quiet stand-in ring (see Loop bench, attempt 3), with KLU in the pump charge deck too (the same charges to 0.005 aC on its first mismatch sample, 10% faster): 76 minutes (4573 s) in the CI run of 2a63a3f, SIGNOFF OPEN, every built row met and the three faults caught. A second CI run, on c63907c (documents only since), took 70 minutes (4198 s) with the same figures. Still missed. With the loop at ff started at once, and the 9 minutes of faults after the rows, the floor on this machine is about 70 minutes with the runs as the specification and the plan fix them.
  4. The cuts of finding 33 of the design review. The locked rows now start the closed loop first, then jitter, model and ring (commit d8f5585). The loop bench runs on four workers with the settling and step runs at N = 8 and the ten-cycle lock runs at N = 16, and the characterisation runs four wide. The ring is loaded by the divider's input stages on four workers, and the ring, jitter, loop, characterisation and pump charge decks save only the nodes they read. The model bench's temperature-end drift cases moved to `make spread-drift` and the jitter bench's check kicks at ss and ff to `make jitter-checks`, both recorded outside CI. Every single-bench figure of these cuts (Ring layout, Pumps, Jitter bench and Loop bench above) was taken on a loaded machine. Missed: the CI run of 9c748cc took 120.2 minutes (below).
  5. The cuts of attempt 4 with the loop's settling run back at N = 16 and the loop filter's R1 and R2 split (Model bench). The CI run of 9c748cc (`.ci/run` on a clean clone, empty HOME, 01:57:53 to 03:58:07) ended SIGNOFF PASS on the ring and SIGNOFF OPEN on karvel with exit 0, every built row met and the four faults caught, in 120.2 minutes: rows 108.7 and faults 10.6. That is past the 120 minutes after which a run does not land. The cuts did not pay because each of the eight benches that signoff runs at once starts up to four ngspice processes of its own, so the machine ran 20 to 32 processes on 8 cores from the start and every run slowed together. The three loop corners started first and still ended last, at 103 to 109 wall minutes, with 131 to 169 CPU minutes each (settling 34.9 and steps 41.0 of the 131 at ss) against 96 at tt on a machine at load 8 in a single-bench run. The jitter bench took 44 to 62 CPU minutes a corner against its budget of 30. The total is about 800 CPU minutes, so even a perfectly packed run needs 100 minutes on 8 cores. Still missed; the loop's CPU (the N = 16 settling run, the two step runs) and the jitter kicks are what a next attempt must cut.
  6. Kept. Every bench starts ngspice through a machine-wide pool of one-thread slots, one a core, the loop and model benches share one characterisation a corner, and the settling run takes steps of up to 100 ps with trtol 1 (commit a63cd38, Loop bench above). The CI run of a63cd38 (`.ci/run` on a clean clone, empty HOME, 07:04:11 to 07:51:57) ended SIGNOFF PASS on the ring and SIGNOFF OPEN on karvel with exit 0, every built row met and the four faults caught, in 47.8 minutes: rows 42.5 and faults 4.7. The loop corners took 37 to 42 wall and 40 to 57 CPU minutes, the jitter bench 13.6 to 18.4 CPU minutes and the ring bench 4.3 to 6.5. That run was on another machine than the CI of 9c748cc, where the jitter, ring and divider benches, whose decks did not change, took 3.2 to 4.2 times the CPU, so the cuts and the machine cannot be told apart in it. Other work shared the machine for part of the run (OpenROAD on two threads and short ngspice runs). Met against the aim of about 60 minutes, with the flow, duty-cycle and power benches still to come.
- Row spread_drift at every N, with the ring run at the held codes, takes 23.0 to 27.8 CPU minutes a corner (characterisation 10.6 to 16.5, the ring at the held codes and the cosimulation 9.45 to 12.3) against 8.4 to 12.9 at N = 8 and 16, and its runs start after the locked rows' benches. The CI run of 975497d (`.ci/run` on a clean clone, empty HOME, 16:43 to 18:01) took 77.9 minutes against 50.4 to 68.0 before, above the aim of about 45 minutes. Not yet cut.
