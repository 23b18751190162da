Divider at 900 MHz for every N from 8 to 16, with reset release, delays and the count prescaler

.param fin=900e6 tin={1/fin} edge=200p release=5.3n
.option method=trap bypass=0

* SUPPLIES
* The divider has its own supply so that its power excludes the loads.
vdd vdd 0 {vdd}
vdd_divider vdd_divider 0 {vdd}

* RING-LIKE CLOCK
* 500 ohm and 5 fF stand for the ring's output stage, 3 fF for the wire to the divider.
vp source_p 0 pulse(0 {vdd} 0 {edge} {edge} {tin/2-edge} {tin})
vn source_n 0 pulse({vdd} 0 0 {edge} {edge} {tin/2-edge} {tin})
rp source_p in_p 500
rn source_n in_n 500
cp in_p 0 5f
cn in_n 0 5f
cw_p in_p 0 3f
cw_n in_n 0 3f

* CLOCK BUFFER ON THE SAME RING OUTPUTS, GATED AS IN ACQUISITION
xclock vdd 0 in_p in_n 0 ck_out clock_buffer
cpad ck_out 0 100f

* CONTROLS
* Logic outputs, modelled as 1 kohm drivers. Reset falls between input edges.
vratio0 ratio0 0 0
vratio1 ratio1 0 0
vratio2 ratio2 0 0
vratio3 ratio3 0 {vdd}
vratio4 ratio4 0 0
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rreset reset_source reset 1k
vcount count_source 0 pwl(0 0 1e-6 0)
rcount count_source count_enable 1k

xdivider vdd_divider 0 in_p in_n ratio0 ratio1 ratio2 ratio3 ratio4 reset feedback
+ count_enable count0 count1 count2 count3 count4 count5 divider

* FEEDBACK INTO THE PFD
xpfd vdd 0 0 feedback 0 up up_b down down_b pfd
cw_feedback feedback 0 5f

* ONE STANDARD-CELL FLOP INPUT ON EACH COUNT BIT
.subckt flop_input in vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
xload0 count0 vdd flop_input
xload1 count1 vdd flop_input
xload2 count2 vdd flop_input
xload3 count3 vdd flop_input
xload4 count4 vdd flop_input
xload5 count5 vdd flop_input

.control
* Vectors made by let belong to the plot of the last run, so every value that must live across
* runs is kept as a string variable.
op
let value = v(vdd)
set high = "$&value"
let value = $high / 2
set half = "$&value"
set wrong_ratios = 0
set delay_max = 0
set delay_min = 1e9
set release_max = 0
set release_min = 1e9

foreach n 8 9 10 11 12 13 14 15 16
  * RATIO BITS
  let value = ($n % 2) * $high
  set bit = "$&value"
  alter vratio0 dc = $bit
  let value = (floor($n / 2) % 2) * $high
  set bit = "$&value"
  alter vratio1 dc = $bit
  let value = (floor($n / 4) % 2) * $high
  set bit = "$&value"
  alter vratio2 dc = $bit
  let value = (floor($n / 8) % 2) * $high
  set bit = "$&value"
  alter vratio3 dc = $bit
  let value = (floor($n / 16) % 2) * $high
  set bit = "$&value"
  alter vratio4 dc = $bit

  * Feedback first rises with the 8th rising in_p edge after release for N of 8 to 15
  * and the 16th for N of 16, then every N edges. Four feedback edges are timed.
  let value = 8
  if $n eq 16
    let value = 16
  end
  set first = "$&value"
  let value = $first + 3 * $n
  set fourth = "$&value"

  * PRESCALER WINDOW, N OF 16 ONLY
  * The gate opens and closes midway between rising in_p edges, so exactly sixty are
  * counted between two reads of the frozen bits.
  if $n eq 16
    alter @vcount[pwl] = [ 0 0 3.94e-9 0 4.04e-9 $high 70.6e-9 $high 70.7e-9 0 ]
  else
    alter @vcount[pwl] = [ 0 0 1e-6 0 ]
  end

  let value = 5.3e-9 + ($fourth + 3) / 900e6 + 2e-9
  set stop = "$&value"
  tran 10p $stop 0 20p

  let t_reset = -1
  let t_release = -1
  let t_first = -1
  let t_second = -1
  let t_fourth = -1
  let t_in_first = -1
  let t_in_fourth = -1
  meas tran t_reset when v(reset)=$half fall=1
  meas tran t_release when v(in_p)=$half fall=1 from=$&t_reset
  meas tran t_first when v(feedback)=$half rise=1
  meas tran t_second when v(feedback)=$half rise=2
  meas tran t_fourth when v(feedback)=$half rise=4
  meas tran t_in_first when v(in_p)=$half rise=$first from=$&t_release
  meas tran t_in_fourth when v(in_p)=$half rise=$fourth from=$&t_release
  meas tran supply avg i(vdd_divider) from=$&t_second to=$&t_fourth

  let measured = t_reset gt 0 and t_release gt 0 and t_first gt 0 and t_second gt 0 and t_fourth gt 0 and t_in_first gt 0 and t_in_fourth gt 0
  if measured
    let ratio = (t_fourth - t_second) / 2 * 900e6
    let delay = (t_fourth - t_in_fourth) * 1e12
    let delay_first = (t_first - t_in_first) * 1e12
    let release = (t_first - t_reset) * 1e9
    let release_cycles = (t_first - t_release) * 900e6
    let power = -supply * $high * 1e3
    echo "ratio_n{$n} = $&ratio"
    echo "feedback_delay_n{$n}_ps = $&delay"
    echo "first_delay_n{$n}_ps = $&delay_first"
    echo "release_delay_n{$n}_ns = $&release"
    echo "release_cycles_n{$n} = $&release_cycles"
    echo "power_n{$n}_mw = $&power"
    * The first edge must come from the expected input edge, within 20 ps of steady state. The
    * ratio is allowed 0.01 because the prescaler's own switching moves the delay by a few ps.
    let good = abs(ratio - $n) lt 0.01 and delay gt 0 and delay lt 1e12 / 900e6 and abs(delay_first - delay) lt 20
    if good = 0
      let value = $wrong_ratios + 1
      set wrong_ratios = "$&value"
    end
    if delay > $delay_max
      set delay_max = "$&delay"
    end
    if delay < $delay_min
      set delay_min = "$&delay"
    end
    if release > $release_max
      set release_max = "$&release"
    end
    if release < $release_min
      set release_min = "$&release"
    end
  else
    echo "ERROR: a feedback edge at N of $n was not found"
    let value = $wrong_ratios + 1
    set wrong_ratios = "$&value"
  end

  * PRESCALER
  if $n eq 16
    let bits_before = 0
    let bits_after = 0
    let bits_held = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      meas tran before find v(count$bit) at=3e-9
      meas tran after find v(count$bit) at=73e-9
      meas tran held find v(count$bit) at=80e-9
      let bits_before = bits_before + weight * (before gt $half)
      let bits_after = bits_after + weight * (after gt $half)
      let bits_held = bits_held + weight * (held gt $half)
      let weight = weight * 2
    end
    let counted = bits_after - bits_before
    if counted < 0
      let counted = counted + 64
    end
    let count_error = abs(counted - 60) + abs(bits_held - bits_after)
    echo "count_before = $&bits_before"
    echo "count_after = $&bits_after"
    echo "count_counted = $&counted"
    echo "count_errors = $&count_error"
  end
end

echo "wrong_ratios = $wrong_ratios"
echo "feedback_delay_max_ps = $delay_max"
echo "feedback_delay_min_ps = $delay_min"
echo "release_delay_max_ns = $release_max"
echo "release_delay_min_ns = $release_min"
.endc

.end
