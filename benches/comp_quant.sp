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
* dither mode off, its capacitors held at vcm
xquant inp inn x1p x1n x2p x2n refp refn vcm t0 t1 t2 valid0 valid1 valid2
+ p1 p1b p1d p1db p2 p2b p2d p2db clkc 0 vdd 0 vdd vdd 0 vdd 0 quantizer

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
.ic v(xquant.bottom_dp)={vicm} v(xquant.bottom_dn)={vicm} v(xquant.select_dp)={vicm}
+ v(xquant.select_dn)={vicm}
.ic v(xquant.th0p_bottom)={vicm} v(xquant.th0n_bottom)={vicm} v(xquant.th1p_bottom)={vicm}
.ic v(xquant.th1n_bottom)={vicm} v(xquant.th2p_bottom)={vicm} v(xquant.th2n_bottom)={vicm}
.ic v(xquant.top_p)={vrefn} v(xquant.top_n)={vrefn} v(xquant.th0p)={vrefn} v(xquant.th0n)={vrefn}
.ic v(xquant.th1p)={vrefn} v(xquant.th1n)={vrefn} v(xquant.th2p)={vrefn} v(xquant.th2n)={vrefn}
.ic v(vcm)={(vrefp + vrefn) / 2} v(xquant.thlo)={vrefn + (vrefp - vrefn) * 28 / 66}
+ v(xquant.thhi)={vrefn + (vrefp - vrefn) * 38 / 66}

* start the tap capacitors themselves
* cap_cmim holds its capacitance behind a 55 mOhm series resistor on an inner node, which uic
* starts at zero, so the taps' own .ic is lost within picoseconds. vcm then started near 0.29 V
* and took about six clocks to settle at ss_hot, and the threshold searched first drifted by about
* 1 mV between the first and the later clocks, which read as hysteresis.
.ic v(xquant.xlad.xc1.1)={vrefn + (vrefp - vrefn) * 28 / 66}
+ v(xquant.xlad.xc2.1)={vrefn + (vrefp - vrefn) * 38 / 66} v(xquant.xlad.xc3.1)={(vrefp + vrefn) / 2}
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
* Each comparator starts at its nominal threshold and steps 8 mV at its input until it has decided
* both ways, then aims inside that bracket by the latch times of the two closest decisions until
* the bracket is under 1.5 mV: the latch takes about tau longer per factor e closer to its
* threshold. The aim is kept within 15 to 85% of the bracket, because a decision that flips the SR
* latch takes about 0.1 ns longer and biases it. Every clock is also filed under the comparator's
* previous decision, and the search then closes a bracket of at most 0.1 mV for each previous
* decision. It probes 0.04 mV either side of a latch-time estimate with tau fitted to the
* decisions so far, doubles the step when a probe lands on the wrong side, halves a bracket that
* is still too wide, and leaves a closed previous decision by one clock 1 mV beyond it. One last
* clock at 1 mV beyond the threshold of the previous decision, on the side opposite it so that the
* SR latch flips, times decision-valid.
let period = 195.3125e-9
let settle = 1
let most = 24
let jump = 8e-3
let closed = 1.5e-3
let fine = 0.1e-3
let probe = 0.04e-3
let force = 1e-3
let overdrive = 1e-3
let tau = 45e-12
let limit = settle + 3 * most + 2
let stop = limit * period + 5e-9
let nominal = vector(3) * 0
let nominal[0] = -0.4
let nominal[1] = 0
let nominal[2] = 0.4

* results per comparator, index 0 after a low and 1 after a high decision
let threshold_after_low = vector(3) * 0
let threshold_after_high = vector(3) * 0
let y_after_low = vector(3) * 0
let y_after_high = vector(3) * 0
let width_after_low = vector(3) * 0
let width_after_high = vector(3) * 0
let searched = vector(3) * 0
let aimed = vector(3) * 0
let decide = vector(3) * 0
let overdrive_at = vector(3) * 0
let closest_low = vector(3) * 0
let closest_high = vector(3) * 0
let closest_low_y = vector(3) * 0
let closest_high_y = vector(3) * 0
let closest_low_latch = vector(3) * 0
let closest_high_latch = vector(3) * 0
let previous = vector(3) * 0
let failed = 0
let against = 0

* first clocks carry the first search value
let comparator = 0
let metastable_done = 0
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

* read the decisions that the settling clocks leave
let start_read = settle * period + 2e-9
let bit0 = -1
let bit1 = -1
let bit2 = -1
meas tran bit0 find v(t0) at=$&start_read
meas tran bit1 find v(t1) at=$&start_read
meas tran bit2 find v(t2) at=$&start_read
if bit0 lt 0 or bit1 lt 0 or bit2 lt 0
  let failed = failed + 1
end
let previous[0] = bit0 gt half
let previous[1] = bit1 gt half
let previous[2] = bit2 gt half

* start the first comparator's search
let tries = 0
let checking = 0
let fine_stage = 0
let own_low = vector(2) * 0
let own_high = vector(2) * 0
let own_low_y = vector(2) * 0
let own_high_y = vector(2) * 0
let has_own_low = vector(2) * 0
let has_own_high = vector(2) * 0
let step = vector(2) * 0
let pending = vector(2) * 0
let have_low = 0
let have_high = 0
let have_second_low = 0
let have_second_high = 0
let second_low = 0
let second_high = 0
let second_low_latch = 0
let second_high_latch = 0
let slope = 5
let last_input = 0
let last_y = 0

while finished eq 0
  let y_now = y_next
  let sample_at = clock * period + 190e-9
  let read_at = (clock + 1) * period + 2e-9
  let early = clock * period + 185e-9
  meas tran top_p find v(xquant.top_p) at=$&sample_at
  meas tran top_n find v(xquant.top_n) at=$&sample_at
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  meas tran bit0 find v(t0) at=$&read_at
  meas tran bit1 find v(t1) at=$&read_at
  meas tran bit2 find v(t2) at=$&read_at
  let delay = -1
  let latch = -1
  if comparator eq 0
    meas tran th_p find v(xquant.th0p) at=$&sample_at
    meas tran th_n find v(xquant.th0n) at=$&sample_at
    let bit = bit0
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
    let bit = bit1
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
    let bit = bit2
    meas tran delay trig v(clkc) val=$&half fall=1 td=$&early targ v(valid2) val=$&half rise=1 td=$&early
    if bit gt half
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq2.set) val=$&half rise=1 td=$&early
    else
      meas tran latch trig v(clkc) val=$&half fall=1 td=$&early targ v(xquant.xq2.clear) val=$&half rise=1 td=$&early
    end
  end
  let input = (top_p - top_n) - (th_p - th_n)
  let high = bit gt half
  let state = previous[comparator]
  let input_mv = 1000 * input
  let delay_ns = 1e9 * delay
  let latch_ns = 1e9 * latch
  echo "clock $&clock: comparator $&comparator, previous decision $&state, y $&y_now V, input $&input_mv mV, bit $&high, valid $&delay_ns ns, latch $&latch_ns ns"
  if delay lt 0 or latch lt 0 or bit0 lt 0 or bit1 lt 0 or bit2 lt 0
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
  * not given.
  if checking
    if high ne expect_high or high eq state
      let against = against + 1
    end
    let decide[comparator] = delay
    let overdrive_at[comparator] = input - aimed[comparator]
  end

  * file the decision under the previous one, and keep the closest on each side of all clocks
  if checking eq 0 and metastable_done eq 0
    if high
      if has_own_high[state] eq 0 or input lt own_high[state]
        let own_high[state] = input
        let own_high_y[state] = y_now
        let has_own_high[state] = 1
      end
      if have_high eq 0 or input lt closest_high[comparator]
        let second_high = closest_high[comparator]
        let second_high_latch = closest_high_latch[comparator]
        let have_second_high = have_high
        let closest_high[comparator] = input
        let closest_high_y[comparator] = y_now
        let closest_high_latch[comparator] = latch
        let have_high = 1
      end
    else
      if has_own_low[state] eq 0 or input gt own_low[state]
        let own_low[state] = input
        let own_low_y[state] = y_now
        let has_own_low[state] = 1
      end
      if have_low eq 0 or input gt closest_low[comparator]
        let second_low = closest_low[comparator]
        let second_low_latch = closest_low_latch[comparator]
        let have_second_low = have_low
        let closest_low[comparator] = input
        let closest_low_y[comparator] = y_now
        let closest_low_latch[comparator] = latch
        let have_low = 1
      end
    end

    * double the probe step of a previous decision whose probe landed on the wrong side
    if pending[state] ne 0
      if (pending[state] gt 0) ne high
        let step[state] = 2 * step[state]
      end
      let pending[state] = 0
    end
  end

  * track y per volt of input from the last two clocks of this comparator
  if tries gt 0 and abs(input - last_input) gt 0.5e-3
    let slope = (y_now - last_y) / (input - last_input)
  end
  let last_input = input
  let last_y = y_now
  let previous[0] = bit0 gt half
  let previous[1] = bit1 gt half
  let previous[2] = bit2 gt half
  let next_state = high
  let tries = tries + 1

  * estimate the threshold from the closest decisions by the latch times
  if have_low and have_high
    let width = closest_high[comparator] - closest_low[comparator]
    if width gt 0
      let ratio = exp((closest_high_latch[comparator] - closest_low_latch[comparator]) / tau)
      let fraction = min(max(ratio / (1 + ratio), 0.15), 0.85)
    else
      let fraction = 0.5
    end
    let estimate = closest_low[comparator] + fraction * width
  end

  * choose the next clock
  let next_comparator = comparator
  let target = input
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
      if fine_stage eq 0
        if have_low and have_high
          if width lt closed
            * fit tau to the closest two decisions on a side, which the latch time slows with
            * temperature and supply, and estimate the threshold with it
            let fine_stage = 1
            let fixed_estimate = estimate
            if width gt 0
              let fitted = tau
              let fit = 0
              while fit lt 6
                let ratio = exp((closest_high_latch[comparator] - closest_low_latch[comparator]) / fitted)
                let fixed_estimate = closest_low[comparator] + min(max(ratio / (1 + ratio), 0.05), 0.95) * width
                let sum = 0
                let count = 0
                if have_second_low
                  let near = fixed_estimate - closest_low[comparator]
                  let far = fixed_estimate - second_low
                  let slower = closest_low_latch[comparator] - second_low_latch
                  if far gt 1.5 * near and slower gt 0
                    let sum = sum + slower / ln(far / near)
                    let count = count + 1
                  end
                end
                if have_second_high
                  let near = closest_high[comparator] - fixed_estimate
                  let far = second_high - fixed_estimate
                  let slower = closest_high_latch[comparator] - second_high_latch
                  if far gt 1.5 * near and slower gt 0
                    let sum = sum + slower / ln(far / near)
                    let count = count + 1
                  end
                end
                if count gt 0
                  let fitted = min(max(sum / count, 15e-12), 300e-12)
                end
                let fit = fit + 1
              end
              let fitted_ps = 1e12 * fitted
              echo "comparator $&comparator: tau $&fitted_ps ps from the latch times"
            end
            let step[0] = probe
            let step[1] = probe
          else
            let target = estimate
          end
        else
          let target = input + (2 * have_low - 1) * jump
        end
      end
      if fine_stage
        let done_low = 0
        let done_high = 0
        if has_own_low[0] and has_own_high[0]
          let done_low = (own_high[0] - own_low[0]) le fine
        end
        if has_own_low[1] and has_own_high[1]
          let done_high = (own_high[1] - own_low[1]) le fine
        end
        * a previous decision that is closed hands its threshold to the other one
        if done_low and done_high eq 0
          let fixed_estimate = 0.5 * (own_low[0] + own_high[0])
        end
        if done_high and done_low eq 0
          let fixed_estimate = 0.5 * (own_low[1] + own_high[1])
        end
        if done_low and done_high
          let threshold_after_low[comparator] = 0.5 * (own_low[0] + own_high[0])
          let threshold_after_high[comparator] = 0.5 * (own_low[1] + own_high[1])
          let y_after_low[comparator] = 0.5 * (own_low_y[0] + own_high_y[0])
          let y_after_high[comparator] = 0.5 * (own_low_y[1] + own_high_y[1])
          let width_after_low[comparator] = own_high[0] - own_low[0]
          let width_after_high[comparator] = own_high[1] - own_low[1]
          let searched[comparator] = 1
          let checking = 1
          let expect_high = 1 - next_state
          if next_state
            let aimed[comparator] = threshold_after_high[comparator]
          else
            let aimed[comparator] = threshold_after_low[comparator]
          end
          let target = aimed[comparator] + (2 * expect_high - 1) * overdrive
        else
          let s = next_state
          if (s eq 0 and done_low) or (s eq 1 and done_high)
            * decide the other way, so that the next clock follows the other decision
            if s
              let target = own_low[1] - force
            else
              let target = own_high[0] + force
            end
          else
            let centre = fixed_estimate
            if has_own_low[s]
              let centre = max(centre, own_low[s])
            end
            if has_own_high[s]
              let centre = min(centre, own_high[s])
            end
            let need_low = 1
            if has_own_low[s]
              let need_low = own_low[s] lt centre - 1.25 * step[s]
            end
            let need_high = 1
            if has_own_high[s]
              let need_high = own_high[s] gt centre + 1.25 * step[s]
            end
            * probe first on the side of the previous decision, which keeps it for the next probe
            if s and need_high
              let need_low = 0
            end
            if s eq 0 and need_low
              let need_high = 0
            end
            if need_low
              let target = centre - step[s]
              let pending[s] = -1
            else
              if need_high
                let target = centre + step[s]
                let pending[s] = 1
              else
                let target = 0.5 * (own_low[s] + own_high[s])
              end
            end
          end
        end
      end
      if tries ge most and checking eq 0
        let failed = failed + 1
        let next_comparator = comparator + 1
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
      let fine_stage = 0
      let have_low = 0
      let have_high = 0
      let have_second_low = 0
      let have_second_high = 0
      let has_own_low = vector(2) * 0
      let has_own_high = vector(2) * 0
      let pending = vector(2) * 0
      let y_next = nominal[comparator]
    end
  else
    let y_next = y_now + (target - input) * slope
  end
  if metastable_done gt 0 and finished eq 0
    * aim the middle comparator at the threshold of its previous decision
    if previous[1]
      let aim = threshold_after_high[1]
      let y_next = y_after_high[1]
    else
      let aim = threshold_after_low[1]
      let y_next = y_after_low[1]
    end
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
* Hysteresis is the threshold after a low decision less the threshold after a high one. A positive
* value holds the previous decision. Its magnitude is printed, within the sum of both brackets.
let worst_offset = 0
let worst_decide = 0
let worst_hysteresis = 0
let k = 0
while k lt 3
  let offset = 500 * (threshold_after_low[k] + threshold_after_high[k])
  let threshold = 0.5 * (y_after_low[k] + y_after_high[k])
  let shift = 1000 * (threshold - nominal[k])
  let signed = 1000 * (threshold_after_low[k] - threshold_after_high[k])
  let low_mv = 1000 * threshold_after_low[k]
  let high_mv = 1000 * threshold_after_high[k]
  let low_width = 1000 * width_after_low[k]
  let high_width = 1000 * width_after_high[k]
  let decide_ns = 1e9 * decide[k]
  let overdrive_mv = 1000 * overdrive_at[k]
  * round to 0.1 uV, so that a difference at the float's resolution does not print as 1e-14 mV
  let hysteresis = floor(1e4 * abs(signed) + 0.5) / 1e4
  let hysteresis_y = floor(1e7 * abs(y_after_low[k] - y_after_high[k]) + 0.5) / 1e4
  echo "comparator $&k: threshold $&low_mv mV after a low (bracket $&low_width mV), $&high_mv mV after a high (bracket $&high_width mV), hysteresis $&signed mV at the input, threshold $&shift mV from nominal at y, decision at $&overdrive_mv mV"
  if searched[k]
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
  else
    echo "comparator $&k: search not closed"
    if k eq 0
      echo "offset0_mv = search_failed"
      echo "thr0_v = search_failed"
      echo "t_decide0_ns = search_failed"
      echo "hysteresis0_mv = search_failed"
      echo "hysteresis0_y_mv = search_failed"
    end
    if k eq 1
      echo "offset1_mv = search_failed"
      echo "thr1_v = search_failed"
      echo "t_decide1_ns = search_failed"
      echo "hysteresis1_mv = search_failed"
      echo "hysteresis1_y_mv = search_failed"
    end
    if k eq 2
      echo "offset2_mv = search_failed"
      echo "thr2_v = search_failed"
      echo "t_decide2_ns = search_failed"
      echo "hysteresis2_mv = search_failed"
      echo "hysteresis2_y_mv = search_failed"
    end
  end
  if abs(offset) gt abs(worst_offset)
    let worst_offset = offset
  end
  if decide_ns gt worst_decide
    let worst_decide = decide_ns
  end
  if hysteresis gt worst_hysteresis
    let worst_hysteresis = hysteresis
  end
  let k = k + 1
end
let clocks_run = clock
echo "clocks run: $&clocks_run"
echo "timing_against_aim = $&against"
if failed eq 0
  echo "offset_mv = $&worst_offset"
  echo "hysteresis_mv = $&worst_hysteresis"
  if against eq 0
    echo "t_decide_ns = $&worst_decide"
  else
    echo "t_decide_ns = decided_against_aim"
  end
else
  echo "offset_mv = search_failed"
  echo "hysteresis_mv = search_failed"
  echo "t_decide_ns = search_failed"
end
rusage trantime
rusage tranpoints
.endc
.end
