Modulation pump DAC, chop and calibration leg over the usable control range
.option method=trap reltol=1e-6 abstol=1e-15 gmin=1e-13

vdd vdd 0 {vdd}
vdd_modulation vdd_modulation 0 {vdd}

* BIAS STAND-IN
iref vdd reference 20u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
xsink_modulation bias_modulation reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_buffer bias_buffer reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
venable enable 0 {vdd}
vraise raise 0 {vdd}
vchop chop 0 0
vcalibrate_up calibrate_up 0 0
vcalibrate_down calibrate_down 0 0
vacquire acquire 0 0
vpreset preset 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0

* C1 HELD BY A SOURCE, DUMP ON THE REAL BUFFER AND FILTER
* The pump's current is read in vsense, so the filter's own leakage stays out of it.
vout integral 0 {vdd/2}
vsense pump_out integral 0
xmodulation vdd_modulation 0 enable raise chop calibrate_up calibrate_down
+ code0 code1 code2 code3 code4 code5 code6 code7
+ bias_modulation pump_out buffer enable pump_modulation
xbuffer vdd 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 integral control buffer acquire preset loop_filter

.control
* Every op opens a new plot, so values that cross an op are kept in variables.
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd) / 2 - 0.5
set span = "$&value"

* Current into C1 (out) is i(vsense); down currents are printed as the magnitude sunk.
set updown_worst = 0
set chop_worst = 0
set lsb_sum = 0
set calibrate_worst = 0
set off_worst = 0
set follower_worst = 0
foreach point 0 1 2 3 4
  let value = 0.5 + $span * $point / 2
  set level = "$&value"
  alter vout dc = $level
  echo "point_p{$point}_v = $level"

  * DAC over code, both directions and both chop states
  foreach code 0 1 16 64 128 255
    foreach bit 0 1 2 3 4 5 6 7
      let value = $supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
      set state = "$&value"
      alter vcode{$bit} dc = $state
    end
    foreach chop 0 1
      let value = $chop * $supply
      set state = "$&value"
      alter vchop dc = $state
      alter vraise dc = $supply
      op
      let value = 1e9 * i(vsense)
      set up = "$&value"
      let value = abs(v(xmodulation.dump_own) - v(integral)) * 1e3
      set offset_up = "$&value"
      alter vraise dc = 0
      op
      let value = -1e9 * i(vsense)
      set down = "$&value"
      let value = abs(v(xmodulation.dump_own) - v(integral)) * 1e3
      set offset_down = "$&value"
      echo "up_c{$code}_chop{$chop}_p{$point}_na = $up"
      echo "down_c{$code}_chop{$chop}_p{$point}_na = $down"
      if $code >= 16
        let value = 200 * ($up - $down) / ($up + $down)
        set match = "$&value"
        echo "updown_c{$code}_chop{$chop}_p{$point}_pct = $match"
        if abs($match) > abs($updown_worst)
          set updown_worst = $match
        end
      end
      if $code = 255
        let value = $lsb_sum + ($up + $down) / 510
        set lsb_sum = "$&value"
        if $offset_up > $follower_worst
          set follower_worst = $offset_up
        end
        if $offset_down > $follower_worst
          set follower_worst = $offset_down
        end
      end
      if $chop = 0
        set up_chop0 = $up
      else
        if $code >= 16
          let value = 200 * ($up - $up_chop0) / ($up + $up_chop0)
          set step = "$&value"
          if abs($step) > abs($chop_worst)
            set chop_worst = $step
          end
        end
      end
    end
  end

  * disabled at full scale, both directions
  alter venable dc = 0
  alter vraise dc = $supply
  op
  let value = 1e9 * i(vsense)
  set disabled_up = "$&value"
  alter vraise dc = 0
  op
  let value = 1e9 * i(vsense)
  set disabled_down = "$&value"
  echo "disabled_raise_p{$point}_na = $disabled_up"
  echo "disabled_lower_p{$point}_na = $disabled_down"
  if abs($disabled_up) > $off_worst
    let value = abs($disabled_up)
    set off_worst = "$&value"
  end
  if abs($disabled_down) > $off_worst
    let value = abs($disabled_down)
    set off_worst = "$&value"
  end

  * calibration leg with the DAC disabled, so out sees the leg alone
  alter vcalibrate_up dc = $supply
  op
  let value = 1e6 * i(vsense)
  set calibrate_up = "$&value"
  alter vcalibrate_up dc = 0
  alter vcalibrate_down dc = $supply
  op
  let value = -1e6 * i(vsense)
  set calibrate_down = "$&value"
  alter vcalibrate_down dc = 0
  op
  let value = 1e9 * i(vsense)
  set calibrate_off = "$&value"
  alter venable dc = $supply
  echo "calibrate_up_p{$point}_ua = $calibrate_up"
  echo "calibrate_down_p{$point}_ua = $calibrate_down"
  echo "calibrate_off_p{$point}_na = $calibrate_off"
  let value = 200 * ($calibrate_up - $calibrate_down) / ($calibrate_up + $calibrate_down)
  set match = "$&value"
  echo "calibrate_match_p{$point}_pct = $match"
  if abs($match) > abs($calibrate_worst)
    set calibrate_worst = $match
  end
  if abs($calibrate_off) > $off_worst
    let value = abs($calibrate_off)
    set off_worst = "$&value"
  end
  destroy all
end

* SUPPLY AT MID-RANGE, FULL CODE, LEG OFF AND ON
let value = $supply / 2
set level = "$&value"
alter vout dc = $level
op
let value = -1e6 * i(vdd_modulation)
echo "supply_ua = $&value"
alter vcalibrate_up dc = $supply
op
let value = -1e6 * i(vdd_modulation)
echo "supply_calibrate_ua = $&value"
alter vcalibrate_up dc = 0

* RESULTS
let value = $lsb_sum / 10
echo "dac_lsb_na = $&value"
echo "updown_worst_pct = $updown_worst"
echo "chop_step_worst_pct = $chop_worst"
echo "calibrate_match_worst_pct = $calibrate_worst"
echo "off_worst_na = $off_worst"
echo "follower_offset_worst_mv = $follower_worst"
.endc

.end
