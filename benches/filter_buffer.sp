Karvel filter buffer testbench

.option method=trap

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
venable enable_drive 0 pwl(0 {vdd} 9.1u {vdd} 9.101u 0)
renable enable_drive enable 1k
vpreset preset_drive 0 pwl(0 0 100n 0 100.1n {vdd} 1.3u {vdd} 1.3001u 0)
rpreset preset_drive preset 1k
vacquire acquire_drive 0 pwl(0 {vdd} 8.7u {vdd} 8.701u 0)
racquire acquire_drive acquire 1k

* BIAS, WITH ITS OTHER CONSUMERS
xbias vdd 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias
xload_proportional bias_proportional bias_proportional vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_integral bias_integral bias_integral vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_modulation bias_modulation bias_modulation vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* BUFFER AND FILTER
xbuffer vdd_buffer 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer acquire preset loop_filter

* INPUT DRIVE
* The source reaches C1 through 1 kohm and a switch that stays open during the
* preset, so the preset starts from a discharged C1.
vinput input 0 pwl(0 0.5 3.7u 0.5 3.7001u 0.9 5.9u 0.9 5.9001u 1.3 8.1u 1.3 8.1001u 0.9)
vconnect connect 0 pwl(0 0 1.4u 0 1.4001u 1)
sinput input integral connect 0 switch_model
.model switch_model sw vt=0.5 vh=0.1 ron=1k roff=1e12
.ic v(integral)=0 v(control)=0

* LOAD STEPS, 30 uA INTO AND OUT OF THE BUFFER NODE
iload 0 buffer pwl(0 0
+ 2.5u 0 2.501u 30u 3.0u 30u 3.001u -30u 3.5u -30u 3.501u 0
+ 4.7u 0 4.701u 30u 5.2u 30u 5.201u -30u 5.7u -30u 5.701u 0
+ 6.9u 0 6.901u 30u 7.4u 30u 7.401u -30u 7.9u -30u 7.901u 0)

* R1 TEST CURRENT, ACQUISITION THEN TRACKING
itest 0 control pwl(0 0 8.3u 0 8.301u 10u)

.tran 1n 9.6u
.option interp

.control
run

* PRESET
meas tran t_preset_edge when v(preset)=0.9 rise=1
let half = v(vdd) / 2
let window = (time gt 100n) and (time lt 1.3u)
let outside = abs(v(integral) - half) gt 0.01
let t_preset = vecmax(time * outside * window)
let preset_time_ns = (t_preset - t_preset_edge) * 1e9
meas tran v_preset_integral find v(integral) at=1.28u
meas tran v_preset_control find v(control) at=1.28u
let preset_integral_error_mv = (v_preset_integral - half[0]) * 1e3
let preset_control_error_mv = (v_preset_control - half[0]) * 1e3

* OFFSET AND GM AT 0.5, 0.9 AND 1.3 V
meas tran in_low avg v(integral) from=2.4u to=2.5u
meas tran out_low avg v(buffer) from=2.4u to=2.5u
meas tran source_low avg v(buffer) from=2.9u to=3.0u
meas tran sink_low avg v(buffer) from=3.4u to=3.5u
meas tran in_mid avg v(integral) from=4.6u to=4.7u
meas tran out_mid avg v(buffer) from=4.6u to=4.7u
meas tran source_mid avg v(buffer) from=5.1u to=5.2u
meas tran sink_mid avg v(buffer) from=5.6u to=5.7u
meas tran supply_mid avg i(vdd_buffer) from=4.6u to=4.7u
meas tran in_high avg v(integral) from=6.8u to=6.9u
meas tran out_high avg v(buffer) from=6.8u to=6.9u
meas tran source_high avg v(buffer) from=7.3u to=7.4u
meas tran sink_high avg v(buffer) from=7.8u to=7.9u
meas tran supply_off avg i(vdd_buffer) from=9.5u to=9.6u
let drop = v(control) - v(buffer)
meas tran drop_acquisition avg drop from=8.6u to=8.7u
meas tran drop_tracking avg drop from=9.0u to=9.1u
meas tran out_overshoot max v(buffer) from=4.7u to=4.8u

let offset_0v5_mv = (out_low - in_low) * 1e3
let offset_0v9_mv = (out_mid - in_mid) * 1e3
let offset_1v3_mv = (out_high - in_high) * 1e3
let gm_0v5_ms = 60e-6 / (source_low - sink_low) * 1e3
let gm_ms = 60e-6 / (source_mid - sink_mid) * 1e3
let gm_1v3_ms = 60e-6 / (source_high - sink_high) * 1e3
let overshoot_pct = (out_overshoot - source_mid) / (source_mid - out_mid) * 100
let supply_ua = -supply_mid * 1e6
let power_mw = -supply_mid * v(vdd)[0] * 1e3
let supply_off_ua = -supply_off * 1e6
let r1_acquisition_kohm = drop_acquisition / 10e-6 / 1e3
let r1_tracking_kohm = drop_tracking / 10e-6 / 1e3

print preset_time_ns preset_integral_error_mv preset_control_error_mv
print offset_0v5_mv offset_0v9_mv offset_1v3_mv
print gm_0v5_ms gm_ms gm_1v3_ms overshoot_pct
print supply_ua power_mw supply_off_ua
print r1_acquisition_kohm r1_tracking_kohm
.endc

.end
