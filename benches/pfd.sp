pfd pulse widths, reset width and dead zone at 50 MHz

.param vdd=1.8
.option method=trap

* PUMP SWITCH LOAD
.subckt pump_switch_load node vss
xproportional vss node vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
xintegral vss node vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
cwire node vss 3f
.ends

.subckt loaded_pfd vdd vss ref feedback enable up up_b down down_b
xdut vdd vss ref feedback enable up up_b down down_b pfd
xload_up up vss pump_switch_load
xload_up_b up_b vss pump_switch_load
xload_down down vss pump_switch_load
xload_down_b down_b vss pump_switch_load
.ends

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
venable enable_source 0 pulse(0 {vdd} 45n 100p 100p 1u 2u)
renable enable_source enable 1k

* REFERENCE
* The reference edges sit at 2 ns + k x 20 ns. Every case shares this source
* and gets its own 1 kohm so that each input sees the same edge.
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref_phase ref_source ref_phase_sense 1k
vsense ref_phase_sense ref_phase 0
rref_late ref_source ref_late 1k
rref_early ref_source ref_early 1k
rref_small ref_source ref_small 1k

* FEEDBACK
vfb_phase fb_phase_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vfb_late fb_late_source 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
vfb_early fb_early_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vfb_small fb_small_source 0 pulse(0 {vdd} 2.02n 100p 100p 9.9n 20n)
rfb_phase fb_phase_source fb_phase 1k
rfb_late fb_late_source fb_late 1k
rfb_early fb_early_source fb_early 1k
rfb_small fb_small_source fb_small 1k

* CASES
xphase vdd 0 ref_phase fb_phase enable up_phase up_b_phase down_phase down_b_phase loaded_pfd
xlate vdd 0 ref_late fb_late enable up_late up_b_late down_late down_b_late loaded_pfd
xearly vdd 0 ref_early fb_early enable up_early up_b_early down_early down_b_early loaded_pfd
xsmall vdd 0 ref_small fb_small enable up_small up_b_small down_small down_b_small loaded_pfd

.tran 2p 66n 0 5p

* ENABLE LOW
* Two reference edges arrive while enable is low.
.meas tran up_disabled_max_v max v(up_late) from=0 to=44n
.meas tran down_disabled_max_v max v(down_early) from=0 to=44n

* IN PHASE
* The edge at 62 ns is measured, well after enable has settled.
.meas tran up_width trig v(up_phase) val={vdd/2} td=61n rise=1 targ v(up_phase) val={vdd/2} td=61n fall=1
.meas tran down_width trig v(down_phase) val={vdd/2} td=61n rise=1 targ v(down_phase) val={vdd/2} td=61n fall=1
.meas tran reset_width trig v(xphase.xdut.reset) val={vdd/2} td=61n rise=1 targ v(xphase.xdut.reset) val={vdd/2} td=61n fall=1
.meas tran up_width_ps param='up_width*1e12'
.meas tran down_width_ps param='down_width*1e12'
.meas tran reset_width_ps param='reset_width*1e12'

* FEEDBACK 1 NS LATE
.meas tran up_late trig v(up_late) val={vdd/2} td=61n rise=1 targ v(up_late) val={vdd/2} td=61n fall=1
.meas tran down_late trig v(down_late) val={vdd/2} td=61n rise=1 targ v(down_late) val={vdd/2} td=61n fall=1
.meas tran up_width_late_ps param='up_late*1e12'
.meas tran down_width_late_ps param='down_late*1e12'

* FEEDBACK 1 NS EARLY
.meas tran up_early trig v(up_early) val={vdd/2} td=60n rise=1 targ v(up_early) val={vdd/2} td=60n fall=1
.meas tran down_early trig v(down_early) val={vdd/2} td=60n rise=1 targ v(down_early) val={vdd/2} td=60n fall=1
.meas tran up_width_early_ps param='up_early*1e12'
.meas tran down_width_early_ps param='down_early*1e12'

* FEEDBACK 20 PS LATE
.meas tran up_small trig v(up_small) val={vdd/2} td=61n rise=1 targ v(up_small) val={vdd/2} td=61n fall=1
.meas tran down_small trig v(down_small) val={vdd/2} td=61n rise=1 targ v(down_small) val={vdd/2} td=61n fall=1
.meas tran width_difference_phase_ps param='(up_width-down_width)*1e12'
.meas tran width_difference_20ps_ps param='(up_small-down_small)*1e12'

* COMPLEMENT CROSSING
* Positive skew means the complement switches after the true output.
.meas tran up_rise when v(up_phase)={vdd/2} td=61n rise=1
.meas tran up_b_fall when v(up_b_phase)={vdd/2} td=61n fall=1
.meas tran up_fall when v(up_phase)={vdd/2} td=61n fall=1
.meas tran up_b_rise when v(up_b_phase)={vdd/2} td=61n rise=1
.meas tran down_rise when v(down_phase)={vdd/2} td=61n rise=1
.meas tran down_b_fall when v(down_b_phase)={vdd/2} td=61n fall=1
.meas tran up_skew_rise_ps param='(up_b_fall-up_rise)*1e12'
.meas tran up_skew_fall_ps param='(up_b_rise-up_fall)*1e12'
.meas tran down_skew_rise_ps param='(down_b_fall-down_rise)*1e12'

* REFERENCE INPUT CAPACITANCE
* Charge drawn through the input resistor over one rising edge, divided by vdd.
.meas tran ref_charge integ i(vsense) from=61.9n to=63n
.meas tran ref_input_ff param='ref_charge/vdd*1e15'

.end
