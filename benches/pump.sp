Proportional and integral pump currents over code, mode and held output voltage
.option gmin=1e-15 reltol=1e-5 abstol=1e-15

vdd vdd 0 {vdd}

* BIAS STAND-IN
* 10 uA into a kit mirror, the nominal output of the bias block. Currents scale with the bias
* block's own output at each corner.
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_proportional bias_proportional reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_integral bias_integral reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* CONTROLS
vup up 0 0
vup_b up_b 0 {vdd}
vdown down 0 0
vdown_b down_b 0 {vdd}
vacquire acquire 0 {vdd}
vfire fire 0 0
vforce_up force_up 0 0
vforce_down force_down 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

* HELD FILTER NODES
* Each dump sits at its output's voltage, as the buffer holds it in the loop.
vout_proportional out_proportional 0 0.9
vdump_proportional dump_proportional 0 0.9
vout_integral out_integral 0 0.9
vdump_integral dump_integral 0 0.9

xproportional vdd 0 up up_b down down_b acquire force_up force_down code0 code1 code2 code3 code4
+ bias_proportional out_proportional dump_proportional pump_proportional
xintegral vdd 0 up up_b down down_b acquire fire code0 code1 code2 code3 code4
+ bias_integral out_integral dump_integral pump_integral

.control
* Vectors made by let belong to the plot of the last op, so every value that must live across
* an op is kept as a string variable.
op
let value = v(vdd)
set high = "$&value"
let value = ($high - 1) / 4
set step = "$&value"

set prop_acq_match = 0
set prop_track_match = 0
set int_acq_match = 0
set int_track_match = 0
set force_match = 0
set force_error = 0
set int_acq_error = 0
set prop_idle = 0
set int_idle = 0
set int_unfired = 0

foreach index 0 1 2 3 4
  let value = 0.5 + $index * $step
  set held = "$&value"
  echo "control_v{$index}_v = $held"
  alter vout_proportional dc = $held
  alter vdump_proportional dc = $held
  alter vout_integral dc = $held
  alter vdump_integral dc = $held

  foreach code 1 2 4 8 15 16 24 31
    let value = ($code % 2) * $high
    set bit0 = "$&value"
    let value = (floor($code / 2) % 2) * $high
    set bit1 = "$&value"
    let value = (floor($code / 4) % 2) * $high
    set bit2 = "$&value"
    let value = (floor($code / 8) % 2) * $high
    set bit3 = "$&value"
    let value = (floor($code / 16) % 2) * $high
    set bit4 = "$&value"
    alter vcode0 dc = $bit0
    alter vcode1 dc = $bit1
    alter vcode2 dc = $bit2
    alter vcode3 dc = $bit3
    alter vcode4 dc = $bit4

    * ACQUISITION, FIRE LOW
    alter vacquire dc = $high
    alter vfire dc = 0
    alter vup dc = $high
    alter vup_b dc = 0
    op
    let value = 1e6 * i(vout_proportional)
    set prop_up = "$&value"
    let value = 1e6 * i(vout_integral)
    set int_up = "$&value"
    alter vup dc = 0
    alter vup_b dc = $high
    alter vdown dc = $high
    alter vdown_b dc = 0
    op
    let value = -1e6 * i(vout_proportional)
    set prop_down = "$&value"
    let value = -1e6 * i(vout_integral)
    set int_down = "$&value"
    alter vdown dc = 0
    alter vdown_b dc = $high
    echo "prop_acq_up_c{$code}_v{$index}_ua = $prop_up"
    echo "prop_acq_down_c{$code}_v{$index}_ua = $prop_down"
    echo "int_acq_up_c{$code}_v{$index}_ua = $int_up"
    echo "int_acq_down_c{$code}_v{$index}_ua = $int_down"
    let value = abs(200 * ($prop_up - $prop_down) / ($prop_up + $prop_down))
    if value > $prop_acq_match
      set prop_acq_match = "$&value"
    end
    let value = abs(200 * ($int_up - $int_down) / ($int_up + $int_down))
    if value > $int_acq_match
      set int_acq_match = "$&value"
    end
    let value = abs(200 * ($int_up + $int_down - $prop_up - $prop_down) / ($prop_up + $prop_down))
    if value > $int_acq_error
      set int_acq_error = "$&value"
    end

    * FORCED, ACQUIRE LOW, NO PFD PULSE
    alter vacquire dc = 0
    alter vforce_up dc = $high
    op
    let value = 1e6 * i(vout_proportional)
    set force_up = "$&value"
    alter vforce_up dc = 0
    alter vforce_down dc = $high
    op
    let value = -1e6 * i(vout_proportional)
    set force_down = "$&value"
    alter vforce_down dc = 0
    echo "prop_force_up_c{$code}_v{$index}_ua = $force_up"
    echo "prop_force_down_c{$code}_v{$index}_ua = $force_down"
    let value = abs(200 * ($force_up - $force_down) / ($force_up + $force_down))
    if value > $force_match
      set force_match = "$&value"
    end
    let value = abs(100 * ($force_up + $force_down - $prop_up - $prop_down) / ($prop_up + $prop_down))
    if value > $force_error
      set force_error = "$&value"
    end

    * TRACKING, FIRED
    alter vfire dc = $high
    op
    let value = abs(1e9 * i(vout_proportional))
    if value > $prop_idle
      set prop_idle = "$&value"
    end
    let value = abs(1e9 * i(vout_integral))
    if value > $int_idle
      set int_idle = "$&value"
    end
    alter vup dc = $high
    alter vup_b dc = 0
    op
    let value = 1e9 * i(vout_proportional)
    set prop_up = "$&value"
    let value = 1e9 * i(vout_integral)
    set int_up = "$&value"
    alter vup dc = 0
    alter vup_b dc = $high
    alter vdown dc = $high
    alter vdown_b dc = 0
    op
    let value = -1e9 * i(vout_proportional)
    set prop_down = "$&value"
    let value = -1e9 * i(vout_integral)
    set int_down = "$&value"
    echo "prop_track_up_c{$code}_v{$index}_na = $prop_up"
    echo "prop_track_down_c{$code}_v{$index}_na = $prop_down"
    echo "int_track_up_c{$code}_v{$index}_na = $int_up"
    echo "int_track_down_c{$code}_v{$index}_na = $int_down"
    let value = abs(200 * ($prop_up - $prop_down) / ($prop_up + $prop_down))
    if value > $prop_track_match
      set prop_track_match = "$&value"
    end
    let value = abs(200 * ($int_up - $int_down) / ($int_up + $int_down))
    if value > $int_track_match
      set int_track_match = "$&value"
    end

    * TRACKING, NOT FIRED
    alter vfire dc = 0
    op
    let value = abs(1e9 * i(vout_integral))
    if value > $int_unfired
      set int_unfired = "$&value"
    end
    alter vdown dc = 0
    alter vdown_b dc = $high
    alter vup dc = $high
    alter vup_b dc = 0
    op
    let value = abs(1e9 * i(vout_integral))
    if value > $int_unfired
      set int_unfired = "$&value"
    end
    alter vup dc = 0
    alter vup_b dc = $high
  end
end

* WORST OVER CODE AND CONTROL RANGE
echo "prop_acq_match_max_pct = $prop_acq_match"
echo "prop_track_match_max_pct = $prop_track_match"
echo "int_acq_match_max_pct = $int_acq_match"
echo "int_track_match_max_pct = $int_track_match"
echo "force_match_max_pct = $force_match"
echo "force_error_max_pct = $force_error"
echo "int_acq_error_max_pct = $int_acq_error"
echo "prop_idle_max_na = $prop_idle"
echo "int_idle_max_na = $int_idle"
echo "int_unfired_max_na = $int_unfired"
.endc

.end
