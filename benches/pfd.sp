PFD pulse widths, reset pulse and dead zone at 50 MHz into both pumps

.option method=trap reltol=1e-4

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
venable enable_source 0 pulse(0 {vdd} 45n 100p 100p 1u 2u)
renable enable_source enable 1k

* BIAS STAND-IN
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* PUMP CONTROLS, ACQUISITION AT CODE 15
vacquire acquire 0 {vdd}
vfire fire 0 {vdd}
vforce force 0 0
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0

* PFD INTO BOTH PUMPS
* Each pump output and the shared dump node are held at mid-range. The held source on the
* proportional pump output measures the charge of every cycle.
.subckt pumped_pfd vdd reference ref feedback enable acquire fire force code_high code_low
+ up up_b down down_b held_proportional held_integral held_dump
xdut vdd 0 ref feedback enable up up_b down down_b pfd
cw_up up 0 4f
cw_up_b up_b 0 4f
cw_down down 0 4f
cw_down_b down_b 0 4f
xsink_proportional bias_proportional reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_integral bias_integral reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xproportional vdd 0 up up_b down down_b acquire force force code_high code_high code_high code_high code_low
+ bias_proportional held_proportional held_dump pump_proportional
xintegral vdd 0 up up_b down down_b acquire fire code_high code_high code_high code_high code_low
+ bias_integral held_integral held_dump pump_integral
.ends

* REFERENCE
* The reference edges sit at 2 ns + k x 20 ns. Every case shares this source and gets
* its own 1 kohm, so each input sees the same edge.
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref_phase ref_source ref_phase_sense 1k
vsense ref_phase_sense ref_phase 0
rref_late ref_source ref_late 1k
rref_early ref_source ref_early 1k
rref_plus ref_source ref_plus 1k
rref_minus ref_source ref_minus 1k

* FEEDBACK
vfb_phase fb_phase_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb_late fb_late_source 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
vfb_early fb_early_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vfb_plus fb_plus_source 0 pulse(0 {vdd} 2.02n 100p 100p 9.9n 20n)
vfb_minus fb_minus_source 0 pulse(0 {vdd} 1.98n 100p 100p 9.9n 20n)
rfb_phase fb_phase_source fb_phase 1k
rfb_late fb_late_source fb_late 1k
rfb_early fb_early_source fb_early 1k
rfb_plus fb_plus_source fb_plus 1k
rfb_minus fb_minus_source fb_minus 1k

* HELD PUMP OUTPUTS
vheld_phase held_phase 0 {vdd/2}
vheld_late held_late 0 {vdd/2}
vheld_early held_early 0 {vdd/2}
vheld_plus held_plus 0 {vdd/2}
vheld_minus held_minus 0 {vdd/2}
vheld_integral held_integral 0 {vdd/2}
vheld_dump held_dump 0 {vdd/2}

* CASES
xphase vdd reference ref_phase fb_phase enable acquire fire force code_high code_low
+ up_phase up_b_phase down_phase down_b_phase held_phase held_integral held_dump pumped_pfd
xlate vdd reference ref_late fb_late enable acquire fire force code_high code_low
+ up_late up_b_late down_late down_b_late held_late held_integral held_dump pumped_pfd
xearly vdd reference ref_early fb_early enable acquire fire force code_high code_low
+ up_early up_b_early down_early down_b_early held_early held_integral held_dump pumped_pfd
xplus vdd reference ref_plus fb_plus enable acquire fire force code_high code_low
+ up_plus up_b_plus down_plus down_b_plus held_plus held_integral held_dump pumped_pfd
xminus vdd reference ref_minus fb_minus enable acquire fire force code_high code_low
+ up_minus up_b_minus down_minus down_b_minus held_minus held_integral held_dump pumped_pfd

.tran 2p 86n 0 5p

* ENABLE LOW
* Two reference edges arrive while enable is low.
.meas tran up_disabled_max_v max v(up_late) from=0 to=44n
.meas tran down_disabled_max_v max v(down_early) from=0 to=44n

* IN PHASE
* The edge at 62 ns is measured, well after enable has settled. Both pumps are on for
* the up and down pulse widths, which are the reset pulse the loop sees.
.meas tran up_width trig v(up_phase) val={vdd/2} td=61n rise=1 targ v(up_phase) val={vdd/2} td=61n fall=1
.meas tran down_width trig v(down_phase) val={vdd/2} td=61n rise=1 targ v(down_phase) val={vdd/2} td=61n fall=1
.meas tran reset_width trig v(xphase.xdut.reset) val={vdd/2} td=61n rise=1 targ v(xphase.xdut.reset) val={vdd/2} td=61n fall=1
.meas tran up_width_ps param='up_width*1e12'
.meas tran down_width_ps param='down_width*1e12'
.meas tran reset_width_ps param='reset_width*1e12'
.meas tran reset_pulse_max_ps param='max(up_width, down_width)*1e12'
.meas tran reset_pulse_min_ps param='min(up_width, down_width)*1e12'

* FEEDBACK 1 NS LATE AND EARLY
.meas tran up_late trig v(up_late) val={vdd/2} td=61n rise=1 targ v(up_late) val={vdd/2} td=61n fall=1
.meas tran down_late trig v(down_late) val={vdd/2} td=61n rise=1 targ v(down_late) val={vdd/2} td=61n fall=1
.meas tran up_width_late_ps param='up_late*1e12'
.meas tran down_width_late_ps param='down_late*1e12'
.meas tran up_early trig v(up_early) val={vdd/2} td=60n rise=1 targ v(up_early) val={vdd/2} td=60n fall=1
.meas tran down_early trig v(down_early) val={vdd/2} td=60n rise=1 targ v(down_early) val={vdd/2} td=60n fall=1
.meas tran up_width_early_ps param='up_early*1e12'
.meas tran down_width_early_ps param='down_early*1e12'

* CHARGE PER CYCLE INTO THE PROPORTIONAL PUMP OUTPUT
* One whole reference cycle around the edge at 62 ns. Positive charge raises the control node.
.meas tran charge_phase integ i(vheld_phase) from=61n to=81n
.meas tran charge_late integ i(vheld_late) from=61n to=81n
.meas tran charge_early integ i(vheld_early) from=61n to=81n
.meas tran charge_plus integ i(vheld_plus) from=61n to=81n
.meas tran charge_minus integ i(vheld_minus) from=61n to=81n
.meas tran charge_phase_fc param='charge_phase*1e15'
.meas tran charge_plus_fc param='charge_plus*1e15'
.meas tran charge_minus_fc param='charge_minus*1e15'

* DEAD ZONE
* The pump current comes from the 1 ns cases. The gain of the +-20 ps cases against it
* is 1 for a linear detector and falls towards 0 in a dead zone.
.meas tran pump_current_ua param='(charge_late - charge_early) / 2e-9 * 1e6'
.meas tran small_phase_gain param='(charge_plus - charge_minus) / 40e-12 / (pump_current_ua * 1e-6)'
.meas tran late_phase_gain param='(charge_late - charge_phase) / 1e-9 / (pump_current_ua * 1e-6)'
.meas tran early_phase_gain param='(charge_phase - charge_early) / 1e-9 / (pump_current_ua * 1e-6)'

* COMPLEMENT CROSSING
* Positive skew means the complement switches after the true output.
.meas tran up_rise when v(up_phase)={vdd/2} td=61n rise=1
.meas tran up_b_fall when v(up_b_phase)={vdd/2} td=61n fall=1
.meas tran up_fall when v(up_phase)={vdd/2} td=61n fall=1
.meas tran up_b_rise when v(up_b_phase)={vdd/2} td=61n rise=1
.meas tran down_rise when v(down_phase)={vdd/2} td=61n rise=1
.meas tran down_b_fall when v(down_b_phase)={vdd/2} td=61n fall=1
.meas tran down_fall when v(down_phase)={vdd/2} td=61n fall=1
.meas tran down_b_rise when v(down_b_phase)={vdd/2} td=61n rise=1
.meas tran up_skew_rise_ps param='(up_b_fall-up_rise)*1e12'
.meas tran up_skew_fall_ps param='(up_b_rise-up_fall)*1e12'
.meas tran down_skew_rise_ps param='(down_b_fall-down_rise)*1e12'
.meas tran down_skew_fall_ps param='(down_b_rise-down_fall)*1e12'

* REFERENCE INPUT CAPACITANCE
* Charge drawn through the input resistor over one rising edge, divided by vdd.
.meas tran ref_charge integ i(vsense) from=61.9n to=63n
.meas tran ref_input_ff param='ref_charge/vdd*1e15'

.end
