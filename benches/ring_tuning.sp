Karvel ring and v_to_i tuning testbench

.option method=trap noinit
.param control_voltage=0.9 bit0=0 bit1=0 bit2=0 bit3=0

* SUPPLY, ENABLE AND CONTROL
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
venable enable_drive 0 pwl(0 0 1n 0 1.1n {vdd})
renable enable_drive enable 1k
vcontrol control 0 {control_voltage}

* BAND BITS
vband0 band0_drive 0 {vdd*bit0}
vband1 band1_drive 0 {vdd*bit1}
vband2 band2_drive 0 {vdd*bit2}
vband3 band3_drive 0 {vdd*bit3}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k

* OSCILLATOR
xvtoi vdd 0 control enable starve_p starve_n v_to_i
xring vdd 0 starve_p starve_n band0 band1 band2 band3 out_p out_n ring

* DIVIDER AND CLOCK BUFFER INPUTS
* Stand-ins run from their own supply so that i(vdd) holds the oscillator alone.
xdivider_p_up divider_p out_p vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15
xdivider_p_down divider_p out_p 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xdivider_n_up divider_n out_n vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15
xdivider_n_down divider_n out_n 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xbuffer_p_up buffer_p out_p vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15
xbuffer_p_down buffer_p out_p 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xbuffer_n_up buffer_n out_n vdd_load vdd_load sky130_fd_pr__pfet_01v8 W=1 L=0.15
xbuffer_n_down buffer_n out_n 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
cwire_p out_p 0 4f
cwire_n out_n 0 4f
cwire_divider_p divider_p 0 2f
cwire_divider_n divider_n 0 2f
cwire_buffer_p buffer_p 0 2f
cwire_buffer_n buffer_n 0 2f

.tran 10p 45n 0 20p

.control
set noaskquit
let controls = vector(3) * 0.4 + 0.5
let frequency = vector(48) * 0
let failures = 0

* BAND AND CONTROL SWEEP
* Ten periods of out_p are timed after 12 ns, once the start-up from enable has settled.
let band = 0
while band < 16
  let bit = band - 2 * floor(band / 2)
  alterparam bit0 = $&bit
  let bit = floor(band / 2) - 2 * floor(band / 4)
  alterparam bit1 = $&bit
  let bit = floor(band / 4) - 2 * floor(band / 8)
  alterparam bit2 = $&bit
  let bit = floor(band / 8)
  alterparam bit3 = $&bit
  let step = 0
  while step < 3
    let voltage = controls[step]
    alterparam control_voltage = $&voltage
    reset
    run
    let first = -1
    let last = -1
    meas tran first when v(out_p)=0.9 rise=1 td=12n
    meas tran last when v(out_p)=0.9 rise=11 td=12n
    if first > 0 and last > first
      let frequency[3 * band + step] = 10 / (last - first)
    else
      echo "ERROR: no oscillation in band $&band at $&voltage V"
      let failures = failures + 1
    end
    destroy
    let step = step + 1
  end
  let band = band + 1
end
if failures > 0
  quit 1
end

* BAND FIGURES
let band = 0
while band < 16
  let low = frequency[3 * band] / 1e6
  let middle = frequency[3 * band + 1] / 1e6
  let high = frequency[3 * band + 2] / 1e6
  echo "f_band{$&band}_c050_mhz = $&low"
  echo "f_band{$&band}_c090_mhz = $&middle"
  echo "f_band{$&band}_c130_mhz = $&high"
  let band = band + 1
end

let fmin = vecmin(frequency) / 1e6
let fmax = vecmax(frequency) / 1e6
let width_min = 100
let gain_min = 1
let gain_max = 0
let overlap_min = 100
let centre_step_max = 0
let band = 0
while band < 16
  let low = frequency[3 * band]
  let middle = frequency[3 * band + 1]
  let high = frequency[3 * band + 2]
  let width = 100 * (high - low) / middle
  let gain = (high - low) / 0.8 / middle
  if width < width_min
    let width_min = width
  end
  if gain < gain_min
    let gain_min = gain
  end
  if gain > gain_max
    let gain_max = gain
  end
  if band < 15
    let overlap = 100 * (high - frequency[3 * band + 3]) / frequency[3 * band + 3]
    let centre_step = 100 * (frequency[3 * band + 4] / middle - 1)
    if overlap < overlap_min
      let overlap_min = overlap
    end
    if centre_step > centre_step_max
      let centre_step_max = centre_step
    end
  end
  let band = band + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_pct = $&overlap_min"
echo "width_min_pct = $&width_min"
echo "centre_step_max_pct = $&centre_step_max"
echo "g_min_per_v = $&gain_min"
echo "g_max_per_v = $&gain_max"
foreach band 0 8 15
  let low = frequency[3 * $band]
  let middle = frequency[3 * $band + 1]
  let high = frequency[3 * $band + 2]
  let kv = (high - low) / 0.8 / 1e6
  let gain = (high - low) / 0.8 / middle
  echo "kv_band{$band}_mhz_per_v = $&kv"
  echo "g_band{$band}_per_v = $&gain"
end

* 800 MHZ POINT
* The band kept is the one whose 800 MHz crossing, interpolated between the
* three control points, lies nearest 0.9 V.
let target = 800e6
let chosen = -1
let chosen_voltage = 0
let distance_min = 10
let band = 0
while band < 16
  let low = frequency[3 * band]
  let middle = frequency[3 * band + 1]
  let high = frequency[3 * band + 2]
  let crossing = -1
  if target >= low and target <= middle
    let crossing = 0.5 + 0.4 * (target - low) / (middle - low)
  end
  if target > middle and target <= high
    let crossing = 0.9 + 0.4 * (target - middle) / (high - middle)
  end
  if crossing > 0 and abs(crossing - 0.9) < distance_min
    let distance_min = abs(crossing - 0.9)
    let chosen = band
    let chosen_voltage = crossing
  end
  let band = band + 1
end
if chosen < 0
  echo "ERROR: no band reaches 800 MHz"
  quit 1
end
let bit = chosen - 2 * floor(chosen / 2)
alterparam bit0 = $&bit
let bit = floor(chosen / 2) - 2 * floor(chosen / 4)
alterparam bit1 = $&bit
let bit = floor(chosen / 4) - 2 * floor(chosen / 8)
alterparam bit2 = $&bit
let bit = floor(chosen / 8)
alterparam bit3 = $&bit

* Kv from 50 mV either side, then one linear correction onto 800 MHz.
let local = vector(3) * 0
let outcome = vector(4) * 0
let offsets = vector(3) * 0.05 - 0.05
let point = 0
while point < 4
  if point < 3
    let voltage = chosen_voltage + offsets[point]
  else
    let kv_local = (local[2] - local[0]) / 0.1
    let voltage = chosen_voltage + (target - local[1]) / kv_local
  end
  alterparam control_voltage = $&voltage
  reset
  run
  let first = -1
  let last = -1
  meas tran first when v(out_p)=0.9 rise=1 td=12n
  meas tran last when v(out_p)=0.9 rise=11 td=12n
  meas tran current avg i(vdd) from=12n to=45n
  meas tran supply avg v(vdd) from=12n to=45n
  meas tran disabled avg i(vdd) from=0.2n to=0.9n
  if first > 0 and last > first
    if point < 3
      let local[point] = 10 / (last - first)
    else
      let outcome[0] = 10 / (last - first)
      let outcome[1] = current
      let outcome[2] = supply
      let outcome[3] = disabled
    end
  else
    echo "ERROR: no oscillation near 800 MHz"
    quit 1
  end
  destroy
  let point = point + 1
end
let kv_mhz = kv_local / 1e6
let g_local = kv_local / target
let final_mhz = outcome[0] / 1e6
let supply_ua = -outcome[1] * 1e6
let power_mw = -outcome[1] * outcome[2] * 1e3
let disabled_na = -outcome[3] * 1e9
echo "band_800 = $&chosen"
echo "control_800_v = $&voltage"
echo "f_800_check_mhz = $&final_mhz"
echo "kv_800_mhz_per_v = $&kv_mhz"
echo "g_800_per_v = $&g_local"
echo "supply_800_ua = $&supply_ua"
echo "power_800_mw = $&power_mw"
echo "supply_disabled_na = $&disabled_na"
.endc

.end
