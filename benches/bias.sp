Karvel bias testbench

.option method=trap

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
venable enable_drive 0 pwl(0 0 200n 0 200.1n {vdd} 1400n {vdd} 1400.1n 0)
renable enable_drive enable 1k

xbias vdd 0 enable ready bias_proportional bias_integral bias_modulation bias_buffer bias_oscillator bias
cready ready 0 2f

* CONSUMERS
xload_proportional load_proportional load_proportional vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_integral load_integral load_integral vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_modulation load_modulation load_modulation vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_buffer load_buffer load_buffer vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xload_oscillator load_oscillator load_oscillator vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=8
vsense_proportional load_proportional bias_proportional 0
vsense_integral load_integral bias_integral 0
vsense_modulation load_modulation bias_modulation 0
vsense_buffer load_buffer bias_buffer 0
vsense_oscillator load_oscillator bias_oscillator 0

.tran 0.5n 2u
.option interp

.control
run

* STEADY STATE
meas tran i_on_proportional avg i(vsense_proportional) from=1.1u to=1.3u
meas tran i_on_integral avg i(vsense_integral) from=1.1u to=1.3u
meas tran i_on_modulation avg i(vsense_modulation) from=1.1u to=1.3u
meas tran i_on_buffer avg i(vsense_buffer) from=1.1u to=1.3u
meas tran i_on_oscillator avg i(vsense_oscillator) from=1.1u to=1.3u
meas tran i_on_supply avg i(vdd) from=1.1u to=1.3u
meas tran v_on_proportional avg v(bias_proportional) from=1.1u to=1.3u

* DISABLED, BEFORE AND AFTER
meas tran i_before avg i(vsense_proportional) from=100n to=190n
meas tran i_off_proportional avg i(vsense_proportional) from=1.9u to=2u
meas tran i_off_integral avg i(vsense_integral) from=1.9u to=2u
meas tran i_off_modulation avg i(vsense_modulation) from=1.9u to=2u
meas tran i_off_buffer avg i(vsense_buffer) from=1.9u to=2u
meas tran i_off_oscillator avg i(vsense_oscillator) from=1.9u to=2u
meas tran i_off_supply avg i(vdd) from=1.9u to=2u
meas tran v_ready_off find v(ready) at=1.95u

* START-UP
* Settling is taken as the last sample outside 10% of the final value, so an
* overshoot of the core counts against it.
meas tran t_enable when v(enable)=0.9 rise=1
let window = time lt 1.3u
let outside = abs(i(vsense_proportional) / i_on_proportional - 1) gt 0.1
let t_settle = vecmax(time * outside * window)
let t_ready = vecmax(time * (v(ready) lt 0.9) * window)

let i_proportional_ua = i_on_proportional * 1e6
let i_integral_ua = i_on_integral * 1e6
let i_modulation_ua = i_on_modulation * 1e6
let i_buffer_ua = i_on_buffer * 1e6
let i_oscillator_ua = i_on_oscillator * 1e6
let supply_ua = -i_on_supply * 1e6
let output_voltage = v_on_proportional
let off_before_ua = i_before * 1e6
let off_proportional_ua = i_off_proportional * 1e6
let off_integral_ua = i_off_integral * 1e6
let off_modulation_ua = i_off_modulation * 1e6
let off_buffer_ua = i_off_buffer * 1e6
let off_oscillator_ua = i_off_oscillator * 1e6
let off_supply_ua = -i_off_supply * 1e6
let ready_off_v = v_ready_off
let startup_ready_ns = (t_ready - t_enable) * 1e9
let startup_current_ns = (t_settle - t_enable) * 1e9

print i_proportional_ua i_integral_ua i_modulation_ua i_buffer_ua i_oscillator_ua supply_ua output_voltage
print off_before_ua off_proportional_ua off_integral_ua off_modulation_ua off_buffer_ua off_oscillator_ua off_supply_ua ready_off_v
print startup_ready_ns startup_current_ns
.endc

.end
