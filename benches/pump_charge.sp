Integral pump net charge per reference cycle into held C1, tracking, locked, fired one cycle in 16
.option method=trap reltol=1e-6 abstol=1e-13 vntol=1e-8

.param period=20n width=400p edge=100p
.param frame=16 cycles=64
.param settle={frame*period}

vdd vdd 0 {vdd}

* BIAS STAND-IN
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_integral bias_integral reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_buffer bias_buffer reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* STATIC CONTROLS
vacquire acquire 0 0
vpreset preset 0 0
venable enable 0 {vdd}
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0

* UP AND DOWN TOGETHER, AS IN LOCK
* Each output and its complement pass two kit inverters so that they switch together.
vpulse pulse 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
vpulse_b pulse_b 0 pulse({vdd} 0 {period/2} {edge} {edge} {width} {period})
xup_a vdd 0 pulse up_a inverter
xup vdd 0 up_a up inverter
xup_b_a vdd 0 pulse_b up_b_a inverter
xup_b vdd 0 up_b_a up_b inverter
xdown_a vdd 0 pulse down_a inverter
xdown vdd 0 down_a down inverter
xdown_b_a vdd 0 pulse_b down_b_a inverter
xdown_b vdd 0 down_b_a down_b inverter

* FIRE, ONE CYCLE IN 16
* The window opens a quarter period ahead of the PFD pulse and closes a quarter period
* before the next one, in the middle of each frame, so the measure points see no edge.
vfire_source fire_source 0 pulse(0 {vdd} {(frame/2 + 0.25)*period} {edge} {edge} {period - edge} {frame*period})
xfire_a vdd 0 fire_source fire_a inverter
xfire vdd 0 fire_a fire inverter

.subckt inverter vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends

* PUMP, BUFFER AND FILTER
xintegral vdd 0 up up_b down down_b acquire fire code0 code1 code2 code3 code4
+ bias_integral pump_out buffer pump_integral
vsense pump_out integral 0
xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer acquire preset loop_filter
.ic v(integral)=0.9 v(control)=0.9

.tran 5p {settle + cycles*period + 5n} 0 50p

* MEASUREMENTS, both ends at the start of a frame, far from any fire edge
.meas tran start_v find v(integral) at={settle}
.meas tran stop_v find v(integral) at={settle + cycles*period}
.meas tran buffer_v find v(buffer) at={settle}
.meas tran offset_mv param='1e3 * (buffer_v - start_v)'
.meas tran pump_charge integ i(vsense) from={settle} to={settle + cycles*period}
.meas tran net_charge_ac param='75e-12 * (stop_v - start_v) / cycles * 1e18'
.meas tran net_charge_current_ac param='pump_charge / cycles * 1e18'
.meas tran fire_windows integ v(fire) from={settle} to={settle + cycles*period}
.meas tran fired_cycles param='fire_windows / (vdd * period)'

* A fire stuck low would make the charge look small, so the row then reads 1e6 aC.
.meas tran net_charge_abs_ac param='abs(fired_cycles - cycles/frame) < 0.5 ? abs(net_charge_ac) : 1e6'

.end
