Comparator offset and decision time inside the quantizer

* supplies and references
vsup vdd 0 {vdd}
vrp refp_src 0 {vrefp}
rrp refp_src refp 20
vrn refn_src 0 {vrefn}
rrn refn_src refn 20

* two-phase clock through the clock generator, starting in phase 2
vclock vdd_clock 0 {vdd}
vphi1 phi1_src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
rphi1 phi1_src phi1 100
vphi2 phi2_src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
rphi2 phi2_src phi2 100
xclock phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd_clock 0 clockgen

* switch loads of the integrators and DAC drivers, as in quant_levels
xload_p1 p1 0 cparasitic c=300f
xload_p1b p1b 0 cparasitic c=300f
xload_p1d p1d 0 cparasitic c=500f
xload_p1db p1db 0 cparasitic c=500f
xload_p2 p2 0 cparasitic c=300f
xload_p2b p2b 0 cparasitic c=300f
xload_p2d p2d 0 cparasitic c=500f
xload_p2db p2db 0 cparasitic c=500f
xload_p2late p2late 0 cparasitic c=50f

* differential input u, set by the search in phase 2 of each clock
vy y 0 dc -0.4
bip inp_src 0 V = {vicm} + 0.5 * v(y)
rip inp_src inp 1k
bin inn_src 0 V = {vicm} - 0.5 * v(y)
rin inn_src inn 1k

* integrator outputs held at zero
vx1p x1p_src 0 {vicm}
rx1p x1p_src x1p 1k
vx1n x1n_src 0 {vicm}
rx1n x1n_src x1n 1k
vx2p x2p_src 0 {vicm}
rx2p x2p_src x2p 1k
vx2n x2n_src 0 {vicm}
rx2n x2n_src x2n 1k

* integrator capacitors that share these nodes in the modulator
cip inp 0 1p
cin inn 0 1p
cx1p x1p 0 1p
cx1n x1n 0 1p
cx2p x2p 0 1p
cx2n x2n 0 1p

.include design/quantizer.sp
xquant inp inn x1p x1n x2p x2n refp refn vcm t0 t1 t2 valid0 valid1 valid2
+ p1 p1b p1d p1db p2 p2b p2d p2db clkc vdd 0 quantizer

* near-metastable clocks on the middle comparator, 0 or 2 (a deck parameter, read at 1 ns)
.param metastable=0
vmetastable metastable_clocks 0 {metastable}

* CMFB capacitors of both OTAs on vcm
cvcm vcm 0 0.2p

* start every capacitor as phase 2 leaves it, and the SR latches in a known state
* The taps sit behind 2 to 4 pF and about 18 kOhm. Bottom plates charged from zero pulled vcm
* down for several clocks, and the second decision from zero came out wrong by more than 9 mV.
.ic v(xquant.bottom_up)={vicm} v(xquant.bottom_x1p)={vicm} v(xquant.bottom_x2p)={vicm}
.ic v(xquant.bottom_un)={vicm} v(xquant.bottom_x1n)={vicm} v(xquant.bottom_x2n)={vicm}
.ic v(xquant.th0p_bottom)={vicm} v(xquant.th0n_bottom)={vicm} v(xquant.th1p_bottom)={vicm}
.ic v(xquant.th1n_bottom)={vicm} v(xquant.th2p_bottom)={vicm} v(xquant.th2n_bottom)={vicm}
.ic v(xquant.top_p)={vrefn} v(xquant.top_n)={vrefn} v(xquant.th0p)={vrefn} v(xquant.th0n)={vrefn}
.ic v(xquant.th1p)={vrefn} v(xquant.th1n)={vrefn} v(xquant.th2p)={vrefn} v(xquant.th2n)={vrefn}
.ic v(vcm)={(vrefp + vrefn) / 2} v(xquant.thlo)={vrefn + (vrefp - vrefn) * 28 / 66}
+ v(xquant.thhi)={vrefn + (vrefp - vrefn) * 38 / 66}
.ic v(xquant.xq0.latch_q)=0 v(xquant.xq0.latch_qb)={vdd}
.ic v(xquant.xq1.latch_q)=0 v(xquant.xq1.latch_qb)={vdd}
.ic v(xquant.xq2.latch_q)=0 v(xquant.xq2.latch_qb)={vdd}

.control
save v(y) v(vdd) v(metastable_clocks) v(clkc) v(t0) v(t1) v(t2) v(valid0) v(valid1) v(valid2)
save v(xquant.top_p) v(xquant.top_n) v(xquant.th0p) v(xquant.th0n)
save v(xquant.th1p) v(xquant.th1n) v(xquant.th2p) v(xquant.th2n)
save v(xquant.xq0.set) v(xquant.xq0.clear) v(xquant.xq1.set) v(xquant.xq1.clear)
save v(xquant.xq2.set) v(xquant.xq2.clear) v(xquant.xq1.out_p) v(xquant.xq1.out_n)

* search plan
* Each comparator starts at its nominal threshold and steps 8 mV at its input (40 mV at y) until
* it has decided both ways. It then aims inside the bracket by the latch times of the two closest
* decisions: the latch takes about tau longer per factor e closer to its threshold, so the
* threshold lies nearer the slower one. The aim is kept within 15 to 85% of the bracket, because
* a decision that flips the SR latch takes about 0.1 ns longer and biases it. The search ends at
* a bracket under 0.5 mV. One last clock at 1 mV overdrive, on the side opposite
* the previous decision so that the SR latch flips, times decision-valid.
let period = 195.3125e-9
let settle = 2
let most = 10
let jump = 0.04
let closed = 0.5e-3
let overdrive = 1e-3
let tau = 45e-12
let limit = settle + 3 * (most + 1) + 2
let stop = limit * period + 5e-9
let nominal = vector(3)
let nominal[0] = -0.4
let nominal[1] = 0
let nominal[2] = 0.4

* results per comparator
let low_y = vector(3)
let high_y = vector(3)
let low_input = vector(3)
let high_input = vector(3)
let low_latch = vector(3)
let high_latch = vector(3)
let aimed = vector(3)
let decide = vector(3)
let overdrive_at = vector(3)
let failed = 0
let against = 0

* first clocks carry the first search value
let comparator = 0
let tries = 0
let have_low = 0
let have_high = 0
let checking = 0
let metastable_done = 0
let previous_high = 0
let y_next = nominal[0]
alter vy dc = $&y_next
let clock = settle
let stop_time = (clock + 1) * period + 3e-9
stop when time gt $&stop_time
* reltol 1e-3 and KLU as in the whole-modulator decks, checked against the reference settings
* (doc/notes/comparator-in-quantizer.md)
option reltol=1e-3 klu
tran 0.5n $&stop 0 4n uic
meas tran supply find v(vdd) at=1n
meas tran metastable find v(metastable_clocks) at=1n
let half = 0.5 * supply
let finished = 0

while finished eq 0
  let y_now = y_next
  let sample_at = clock * period + 190e-9
  let read_at = (clock + 1) * period + 2e-9
  let early = clock * period + 185e-9
  meas tran top_p find v(xquant.top_p) at=$&sample_at
  meas tran top_n find v(xquant.top_n) at=$&sample_at
  let delay = -1
  let latch = -1
  if comparator eq 0
    meas tran th_p find v(xquant.th0p) at=$&sample_at
    meas tran th_n find v(xquant.th0n) at=$&sample_at
    meas tran bit find v(t0) at=$&read_at
    meas tran delay trig v(clkc) val=$&half fall=1 td=$&early targ v(valid0) val=$&half rise=1 td=$&early
    if bit gt half
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq0.set) val=$&half rise=1 td=$&early
    else
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq0.clear) val=$&half rise=1 td=$&early
    end
  end
  if comparator eq 1
    meas tran th_p find v(xquant.th1p) at=$&sample_at
    meas tran th_n find v(xquant.th1n) at=$&sample_at
    meas tran bit find v(t1) at=$&read_at
    meas tran delay trig v(clkc) val=$&half fall=1 td=$&early targ v(valid1) val=$&half rise=1 td=$&early
    if bit gt half
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq1.set) val=$&half rise=1 td=$&early
    else
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq1.clear) val=$&half rise=1 td=$&early
    end
    let settled = clock * period + 194e-9
    meas tran out_p_max max v(xquant.xq1.out_p) from=$&early to=$&settled
    meas tran out_n_max max v(xquant.xq1.out_n) from=$&early to=$&settled
    meas tran out_p_end find v(xquant.xq1.out_p) at=$&settled
    meas tran out_n_end find v(xquant.xq1.out_n) at=$&settled
  end
  if comparator eq 2
    meas tran th_p find v(xquant.th2p) at=$&sample_at
    meas tran th_n find v(xquant.th2n) at=$&sample_at
    meas tran bit find v(t2) at=$&read_at
    meas tran delay trig v(clkc) val=$&half fall=1 td=$&early targ v(valid2) val=$&half rise=1 td=$&early
    if bit gt half
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq2.set) val=$&half rise=1 td=$&early
    else
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq2.clear) val=$&half rise=1 td=$&early
    end
  end
  let input = (top_p - top_n) - (th_p - th_n)
  let high = bit gt half
  let input_mv = 1000 * input
  let delay_ns = 1e9 * delay
  let latch_ns = 1e9 * latch
  echo "clock $&clock: comparator $&comparator, y $&y_now V, input $&input_mv mV, bit $&high, valid $&delay_ns ns, latch $&latch_ns ns"
  if delay lt 0 or latch lt 0
    let failed = failed + 1
  end

  * near-metastable clocks on the middle comparator
  if metastable_done gt 0
    let miss_uv = 1e6 * (input - aim)
    let kick_p = 1000 * (out_p_max - supply)
    let kick_n = 1000 * (out_n_max - supply)
    echo "metastable clock $&clock: input $&input_mv mV, $&miss_uv uV off the aim, latch $&latch_ns ns, outputs up to $&kick_p and $&kick_n mV over vdd, at the clock's end $&out_p_end and $&out_n_end V"
  end

  * count a timing clock that decides against the aim or leaves the SR latch as it was
  * A comparator with hysteresis wider than the 1 mV overdrive does so. Its decision is still timed
  * and printed on its own, but it is not a decision at 1 mV, so the slowest of the three is then
  * not given; the hysteresis is reported from the comparator's bracket.
  if checking
    if high ne expect_high or high eq previous_high
      let against = against + 1
    end
    let decide[comparator] = delay
    let overdrive_at[comparator] = input - aimed[comparator]
  end

  * keep the closest decision on each side
  if high
    if have_high eq 0 or input lt high_input[comparator]
      let high_input[comparator] = input
      let high_y[comparator] = y_now
      let high_latch[comparator] = latch
      let have_high = 1
    end
  else
    if have_low eq 0 or input gt low_input[comparator]
      let low_input[comparator] = input
      let low_y[comparator] = y_now
      let low_latch[comparator] = latch
      let have_low = 1
    end
  end
  let previous_high = high
  let tries = tries + 1

  * aim inside the bracket by the latch times
  if have_low and have_high
    let ratio = exp((high_latch[comparator] - low_latch[comparator]) / tau)
    let fraction = min(max(ratio / (1 + ratio), 0.15), 0.85)
    let width = high_input[comparator] - low_input[comparator]
    let aimed[comparator] = low_input[comparator] + fraction * width
    let slope = (high_y[comparator] - low_y[comparator]) / width
  end

  * choose the next clock
  let next_comparator = comparator
  if metastable_done gt 0
    let metastable_done = metastable_done + 1
    if metastable_done gt metastable
      let finished = 1
    end
  else
    if checking
      let next_comparator = comparator + 1
      let checking = 0
    else
      if have_low and have_high
        if width lt closed or tries ge most
          let checking = 1
        end
      else
        if tries ge most
          let failed = failed + 1
          let next_comparator = comparator + 1
        end
      end
    end
  end
  if next_comparator gt comparator
    if next_comparator eq 3
      if metastable gt 0
        let comparator = 1
        let metastable_done = 1
      else
        let finished = 1
      end
    else
      let comparator = next_comparator
      let tries = 0
      let have_low = 0
      let have_high = 0
      let y_next = nominal[comparator]
    end
  else
    if checking
      let expect_high = not previous_high
      let target = aimed[comparator] + (2 * expect_high - 1) * overdrive
      let y_next = low_y[comparator] + (target - low_input[comparator]) * slope
    else
      if have_low and have_high
        let y_next = low_y[comparator] + (aimed[comparator] - low_input[comparator]) * slope
      else
        let y_next = y_now + (2 * have_low - 1) * jump
      end
    end
  end
  if metastable_done gt 0 and finished eq 0
    * aim the middle comparator between its closest decisions by the latch times
    let ratio = exp((high_latch[1] - low_latch[1]) / tau)
    let aim = low_input[1] + (high_input[1] - low_input[1]) * ratio / (1 + ratio)
    let y_next = low_y[1] + (aim - low_input[1]) * (high_y[1] - low_y[1]) / (high_input[1] - low_input[1])
  end

  let clock = clock + 1
  if clock ge limit
    let failed = failed + 1
    let finished = 1
  end
  if finished eq 0
    alter vy dc = $&y_next
    delete all
    let stop_time = (clock + 1) * period + 3e-9
    stop when time gt $&stop_time
    resume
  end
end

* find the lowest top plate after the settling clocks, phase 1 starts included
let first = settle * period
let outside = 10 * (time lt first)
let adder_top_min_v = min(vecmin(v(xquant.top_p) + outside), vecmin(v(xquant.top_n) + outside))
let threshold_top_min_v = min(vecmin(v(xquant.th0p) + outside), vecmin(v(xquant.th0n) + outside))
let threshold_top_min_v = min(threshold_top_min_v, min(vecmin(v(xquant.th1p) + outside), vecmin(v(xquant.th1n) + outside)))
let threshold_top_min_v = min(threshold_top_min_v, min(vecmin(v(xquant.th2p) + outside), vecmin(v(xquant.th2n) + outside)))
let top_min_v = min(adder_top_min_v, threshold_top_min_v)
echo "adder_top_min_v = $&adder_top_min_v"
echo "threshold_top_min_v = $&threshold_top_min_v"
echo "top_min_v = $&top_min_v"

* report per comparator and the worst
let worst_offset = 0
let worst_decide = 0
let k = 0
while k lt 3
  let offset = 500 * (low_input[k] + high_input[k])
  let threshold = (low_y[k] + high_y[k]) / 2
  let shift = 1000 * (threshold - nominal[k])
  let width = 1000 * (high_input[k] - low_input[k])
  let interpolated = 1000 * aimed[k]
  let decide_ns = 1e9 * decide[k]
  let overdrive_mv = 1000 * overdrive_at[k]
  echo "comparator $&k: bracket $&width mV wide at the input, latch-time estimate $&interpolated mV, threshold $&shift mV from nominal at y, decision at $&overdrive_mv mV"
  * an inverted bracket (high below an input that gave low) is hysteresis at least that wide
  let hysteresis = max(-width, 0)
  let hysteresis_y = 1000 * max(low_y[k] - high_y[k], 0)
  if k eq 0
    echo "offset0_mv = $&offset"
    echo "thr0_v = $&threshold"
    echo "t_decide0_ns = $&decide_ns"
    echo "hysteresis0_mv = $&hysteresis"
    echo "hysteresis0_y_mv = $&hysteresis_y"
  end
  if k eq 1
    echo "offset1_mv = $&offset"
    echo "thr1_v = $&threshold"
    echo "t_decide1_ns = $&decide_ns"
    echo "hysteresis1_mv = $&hysteresis"
    echo "hysteresis1_y_mv = $&hysteresis_y"
  end
  if k eq 2
    echo "offset2_mv = $&offset"
    echo "thr2_v = $&threshold"
    echo "t_decide2_ns = $&decide_ns"
    echo "hysteresis2_mv = $&hysteresis"
    echo "hysteresis2_y_mv = $&hysteresis_y"
  end
  if abs(offset) gt abs(worst_offset)
    let worst_offset = offset
  end
  if decide_ns gt worst_decide
    let worst_decide = decide_ns
  end
  let k = k + 1
end
let clocks_run = clock
echo "clocks run: $&clocks_run"
echo "timing_against_aim = $&against"
if failed eq 0
  echo "offset_mv = $&worst_offset"
  if against eq 0
    echo "t_decide_ns = $&worst_decide"
  else
    echo "t_decide_ns = decided_against_aim"
  end
else
  echo "offset_mv = search_failed"
  echo "t_decide_ns = search_failed"
end
rusage trantime
rusage tranpoints
.endc
.end
