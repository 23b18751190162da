Leakage into C1 from every block on it, tracking with the pumps idle
.option method=trap reltol=1e-6 abstol=1e-16 gmin=1e-13

vdd vdd 0 {vdd}

* BIAS STAND-IN
iref vdd reference 30u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=3
xsink_integral bias_integral reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_modulation bias_modulation reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_buffer bias_buffer reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* IDLE CONTROLS
* The PFD is disabled, so up and down rest low; fire is low, the filter is in tracking,
* the modulation pump is disabled at full code and its calibration leg is off.
vup up 0 0
vup_b up_b 0 {vdd}
vdown down 0 0
vdown_b down_b 0 {vdd}
vacquire acquire 0 0
vfire fire 0 0
vpreset preset 0 0
venable enable 0 {vdd}
vmodulation_enable modulation_enable 0 0
vraise raise 0 {vdd}
vchop chop 0 0
vcalibrate_up calibrate_up 0 0
vcalibrate_down calibrate_down 0 0
vhigh high 0 {vdd}
vlow low 0 0

* C1 HELD BY A SOURCE, ONE SENSE SOURCE A BLOCK
vout integral 0 {vdd/2}
vsense_integral integral_pump integral 0
vsense_modulation modulation_pump integral 0
vsense_buffer buffer_input integral 0
vsense_filter filter_integral integral 0

xintegral vdd 0 up up_b down down_b acquire fire high high high high low
+ bias_integral integral_pump buffer pump_integral
xmodulation vdd 0 modulation_enable raise chop calibrate_up calibrate_down
+ high high high high high high high high
+ bias_modulation modulation_pump buffer enable pump_modulation
xbuffer vdd 0 buffer_input buffer bias_buffer enable filter_buffer
xfilter vdd 0 filter_integral control buffer acquire preset loop_filter

.control
* Every op opens a new plot, so values that cross an op are kept in variables.
op
let value = v(vdd) / 2 - 0.5
set span = "$&value"

* Currents are into C1.
set worst = 0
foreach point 0 1 2 3 4
  let value = 0.5 + $span * $point / 2
  set level = "$&value"
  alter vout dc = $level
  op
  let total = 1e9 * i(vout)
  let integral_pump = 1e9 * i(vsense_integral)
  let modulation_pump = 1e9 * i(vsense_modulation)
  let buffer_input = 1e9 * i(vsense_buffer)
  let filter = 1e9 * i(vsense_filter)
  echo "point_p{$point}_v = $level"
  echo "total_p{$point}_na = $&total"
  echo "integral_pump_p{$point}_na = $&integral_pump"
  echo "modulation_pump_p{$point}_na = $&modulation_pump"
  echo "buffer_input_p{$point}_na = $&buffer_input"
  echo "loop_filter_p{$point}_na = $&filter"
  let value = abs(total)
  if $&value > $worst
    set worst = "$&value"
  end
end

* RESULTS
echo "current_max_na = $worst"
.endc

.end
