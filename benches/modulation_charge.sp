Modulation pump net charge into C1 over whole triangle periods, both chop states
.option method=trap reltol=1e-6 abstol=1e-13 vntol=1e-8 gmin=1e-13 bypass=0

.param period=20n edge=100p
.param code=128
.param lead=144
.param swing={code * 5.7e-9 * 256 * period / 75e-12}

vdd vdd 0 {vdd}

* BIAS STAND-IN
iref vdd reference 20u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
xsink_modulation bias_modulation reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_buffer bias_buffer reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* STATIC CONTROLS
venable enable 0 {vdd}
vacquire acquire 0 0
vpreset preset 0 0
vcalibrate_up calibrate_up 0 0
vcalibrate_down calibrate_down 0 0
vcode0 code0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vcode6 code6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
vcode7 code7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}

* RAISE AND CHOP FROM THE REFERENCE'S FALLING EDGE
* Raise rises at cycle lead and toggles every 256 cycles. Chop falls 128 cycles before the
* first rise, in the middle of a low half, and toggles every 512 cycles, so each chop state
* holds for one whole triangle period. Both pass two kit inverters, as from the logic.
vraise_source raise_source 0 pulse(0 {vdd} {(lead + 0.5) * period} {edge} {edge} {256 * period - edge} {512 * period})
vchop_source chop_source 0 pulse({vdd} 0 {(lead - 128 + 0.5) * period} {edge} {edge} {512 * period - edge} {1024 * period})
xraise_a vdd 0 raise_source raise_a inverter
xraise vdd 0 raise_a raise inverter
xchop_a vdd 0 chop_source chop_a inverter
xchop vdd 0 chop_a chop inverter

.subckt inverter vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends

* PUMP, BUFFER AND FILTER IN TRACKING
xmodulation vdd 0 enable raise chop calibrate_up calibrate_down
+ code0 code1 code2 code3 code4 code5 code6 code7
+ bias_modulation pump_out buffer enable pump_modulation
vsense pump_out integral 0
xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer acquire preset loop_filter
cload control 0 20f
.ic v(integral)={vdd / 2 - swing / 2 + swing * lead / 256}

.control
* Values that cross a run are kept in variables, as every run opens a new plot.
set worst = 0
set mismatch_worst = 0
foreach code 16 128 255
  alterparam code = $code
  reset
  tran 50p 20.96u 0 1n
  let cycle = 20e-9
  let lead = 144

  * NET CHARGE
  * Each window is one triangle period in one chop state. It opens at the reference rising
  * edge before its chop edge, so the chop transient is counted in the state it starts.
  let w0 = (lead - 128) * cycle
  let w1 = w0 + 512 * cycle
  let w2 = w1 + 512 * cycle
  meas tran charge0 integ i(vsense) from=$&w0 to=$&w1
  meas tran charge1 integ i(vsense) from=$&w1 to=$&w2
  meas tran start0 find v(integral) at=$&w0
  meas tran start1 find v(integral) at=$&w1
  meas tran end1 find v(integral) at=$&w2
  let chop0_ac = 1e18 * charge0 / 512
  let chop1_ac = 1e18 * charge1 / 512

  * Cross-check from the C1 voltage, with C1 taken from the first rising half.
  let t0 = lead * cycle
  let t1 = t0 + 256 * cycle
  meas tran rise_charge integ i(vsense) from=$&t0 to=$&t1
  meas tran rise_bottom find v(integral) at=$&t0
  meas tran rise_top find v(integral) at=$&t1
  let c1 = rise_charge / (rise_top - rise_bottom)
  let chop0_voltage_ac = 1e18 * c1 * (start1 - start0) / 512
  let chop1_voltage_ac = 1e18 * c1 * (end1 - start1) / 512
  let c1_pf = 1e12 * c1

  * TRIANGLE ON C1 AND ON THE CONTROL NODE
  * Peak to peak over the middle period. The slopes, from lines through the points a quarter
  * and three quarters into each half, give the buffer's own gain on the triangle.
  foreach node integral control
    foreach segment 0 1 2
      let first = (lead + 256 * $segment + 64) * cycle
      let second = (lead + 256 * $segment + 192) * cycle
      meas tran near find v($node) at=$&first
      meas tran far find v($node) at=$&second
      let slope{$segment} = (far - near) / (second - first)
    end
    let slope_{$node} = (slope0 - 2 * slope1 + slope2) / 4
    let from = (lead + 128) * cycle
    let to = (lead + 896) * cycle
    meas tran highest max v($node) from=$&from to=$&to
    meas tran lowest min v($node) from=$&from to=$&to
    let swing_{$node} = highest - lowest
  end
  let gain_error = 100 * (slope_control / slope_integral - 1)
  let mismatch = 100 * (swing_control / swing_integral - 1)
  let pkpk_mv = 1e3 * swing_integral

  echo "charge_c{$code}_chop0_ac = $&chop0_ac"
  echo "charge_c{$code}_chop1_ac = $&chop1_ac"
  echo "charge_voltage_c{$code}_chop0_ac = $&chop0_voltage_ac"
  echo "charge_voltage_c{$code}_chop1_ac = $&chop1_voltage_ac"
  echo "c1_c{$code}_pf = $&c1_pf"
  echo "triangle_c{$code}_mv = $&pkpk_mv"
  echo "triangle_mismatch_c{$code}_pct = $&mismatch"
  echo "buffer_slope_error_c{$code}_pct = $&gain_error"
  let value = abs(chop0_ac)
  if $&value > $worst
    set worst = "$&value"
  end
  let value = abs(chop1_ac)
  if $&value > $worst
    set worst = "$&value"
  end
  let value = abs(mismatch)
  if $&value > $mismatch_worst
    set mismatch_worst = "$&value"
  end
end

* RESULTS
echo "charge_max_ac = $worst"
echo "triangle_mismatch_pct = $mismatch_worst"
.endc

.end
