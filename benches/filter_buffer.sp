Filter buffer offset, Gm and input leakage over the control range, and its load step
.option method=trap reltol=1e-5 abstol=1e-15 bypass=0

* SUPPLIES
* The buffer has its own supply for its power figure.
vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
venable enable 0 {vdd}
vacquire acquire 0 0
vpreset preset 0 0

* BIAS STAND-IN
* 10 uA into a kit mirror, the nominal output of the bias block.
iref vdd reference 10u
xreference reference reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xsink_buffer bias_buffer reference 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1

* HELD INPUT
* The buffer input and C1 are held by separate sources at the same voltage, so the
* source on the buffer input measures the buffer's own input current.
vinput integral 0 0.9
vfilter filter_integral 0 0.9

* BUFFER WITH THE LOOP FILTER ON ITS OUTPUT
xbuffer vdd_buffer 0 integral buffer bias_buffer enable filter_buffer
xfilter vdd 0 filter_integral control buffer acquire preset loop_filter
cw_buffer buffer 0 10f

* LOAD
* Positive current is pushed into the buffer output, which must sink it. The transient
* steps it at mid-range.
iload 0 buffer dc 0 pwl(0 0 300n 0 300.1n 30u 700n 30u 700.1n -30u)

.control
* Vectors made by let belong to the plot of the last analysis, so every value that must
* live across analyses is kept as a string variable.
op
let value = v(vdd)
set high = "$&value"
let value = ($high - 1) / 4
set step = "$&value"
set offset_max = 0
set gm_min = 1e9
set gm_max = 0
set leakage_max = 0

* OFFSET AND GM OVER THE CONTROL RANGE
foreach index 0 1 2 3 4
  let value = 0.5 + $index * $step
  set held = "$&value"
  alter vinput dc = $held
  alter vfilter dc = $held
  alter iload dc = 0
  op
  let offset = (v(buffer) - v(integral)) * 1e3
  set offset = "$&offset"
  alter iload dc = 30u
  op
  let value = v(buffer)
  set sinking = "$&value"
  alter iload dc = -30u
  op
  let gm = 60e-6 / ($sinking - v(buffer)) * 1e3
  let sink_shift = ($sinking - $held) * 1e3 - $offset
  let source_shift = (v(buffer) - $held) * 1e3 - $offset
  echo "input_v{$index}_v = $held"
  echo "offset_v{$index}_mv = $offset"
  echo "gm_v{$index}_ms = $&gm"
  echo "sink_shift_v{$index}_mv = $&sink_shift"
  echo "source_shift_v{$index}_mv = $&source_shift"
  if abs($offset) > $offset_max
    let value = abs($offset)
    set offset_max = "$&value"
  end
  if gm < $gm_min
    set gm_min = "$&gm"
  end
  if gm > $gm_max
    set gm_max = "$&gm"
  end
end

* SUPPLY AT MID-RANGE
let value = $high / 2
set held = "$&value"
alter vinput dc = $held
alter vfilter dc = $held
alter iload dc = 0
op
let supply = -i(vdd_buffer) * 1e6
let power = -i(vdd_buffer) * $high * 1e3
echo "supply_ua = $&supply"
echo "power_mw = $&power"

* LOAD STEP AT MID-RANGE
tran 1n 1.1u
meas tran before_step avg v(buffer) from=250n to=290n
meas tran settled_sink avg v(buffer) from=650n to=690n
meas tran settled_source avg v(buffer) from=1.05u to=1.09u
meas tran peak_sink max v(buffer) from=300n to=650n
meas tran peak_source min v(buffer) from=700n to=1.05u
let overshoot_sink = (peak_sink - settled_sink) / (settled_sink - before_step) * 100
let overshoot_source = (settled_source - peak_source) / (settled_sink - settled_source) * 100
echo "overshoot_sink_pct = $&overshoot_sink"
echo "overshoot_source_pct = $&overshoot_source"

* INPUT LEAKAGE AT 125 C
* Current drawn from C1 by the buffer input, every other block on C1 held off.
option temp=125
foreach index 0 1 2 3 4
  let value = 0.5 + $index * $step
  set held = "$&value"
  alter vinput dc = $held
  alter vfilter dc = $held
  op
  let leakage = abs(i(vinput)) * 1e9
  echo "input_leakage_125c_v{$index}_na = $&leakage"
  if leakage > $leakage_max
    set leakage_max = "$&leakage"
  end
end

echo "offset_max_mv = $offset_max"
echo "gm_min_ms = $gm_min"
echo "gm_max_ms = $gm_max"
echo "input_leakage_125c_max_na = $leakage_max"
.endc

.end
