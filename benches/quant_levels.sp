Quantizer thresholds and top-plate levels from a staircase of u

* supplies and references
vsup vdd 0 {vdd}
vrp refp_src 0 {vrefp}
rrp refp_src refp 20
vrn refn_src 0 {vrefn}
rrn refn_src refn 20

* two-phase clock through the clock generator, starting in phase 2
* The clock generator has its own supply, so supply_ua stays the quantizer's current.
vclock vdd_clock 0 {vdd}
vphi1 phi1_src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
rphi1 phi1_src phi1 100
vphi2 phi2_src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
rphi2 phi2_src phi2 100
xclock phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd_clock 0 clockgen

* switch loads of the integrators and DAC drivers, estimated as in clk_edges
xload_p1 p1 0 cparasitic c=300f
xload_p1b p1b 0 cparasitic c=300f
xload_p1d p1d 0 cparasitic c=500f
xload_p1db p1db 0 cparasitic c=500f
xload_p2 p2 0 cparasitic c=300f
xload_p2b p2b 0 cparasitic c=300f
xload_p2d p2d 0 cparasitic c=500f
xload_p2db p2db 0 cparasitic c=500f
xload_p2late p2late 0 cparasitic c=50f

* staircase of u in three windows around -0.4, 0 and +0.4 V
* Each level holds for one clock and ramps in 0.5 ns early in phase 2, after the last decision.
.param period=195.3125n settle=6 width=25 span=0.06 stride=0.005 edge=10n
.func level(n) {(floor(max(n - settle, 0) / width) - 1) * 0.4 - span
+ + stride * (max(n - settle, 0) - floor(max(n - settle, 0) / width) * width)}
.func ramp(t) {min(max((t - floor(t / period) * period - edge) / 0.5n, 0), 1)}
.func stair(t) {level(floor(t / period) - 1) + (level(floor(t / period)) - level(floor(t / period) - 1)) * ramp(t)}
bip inp_src 0 V = {vicm} + 0.5 * stair(time)
rip inp_src inp 1k
bin inn_src 0 V = {vicm} - 0.5 * stair(time)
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

* CMFB capacitors of both OTAs on vcm
cvcm vcm 0 0.2p

* start the SR latches in a known state
.ic v(xquant.xq0.latch_q)=0 v(xquant.xq0.latch_qb)={vdd}
.ic v(xquant.xq1.latch_q)=0 v(xquant.xq1.latch_qb)={vdd}
.ic v(xquant.xq2.latch_q)=0 v(xquant.xq2.latch_qb)={vdd}

.control
save v(t0) v(t1) v(t2) v(vdd) v(inp) v(inn) i(vrp) i(vsup)
save v(xquant.top_p) v(xquant.top_n) v(xquant.th0p) v(xquant.th0n)
save v(xquant.th1p) v(xquant.th1n) v(xquant.th2p) v(xquant.th2n)
let clocks = 6 + 3 * 25 + 1
let stop = clocks * 195.3125n
* The comparators fire in the first phase 2 and the top plates float in phase 1, so no operating
* point holds every node (ss_cold found none); the run starts from zero and settles for six clocks.
* Internal steps up to 2 ns between the edges: at tt the three thresholds read the same as with a
* 0.5 ns ceiling, and the lowest top plate 2.0 mV against 1.7 mV (doc/notes/ci-run-time.md)
tran 0.5n $&stop 0 2n uic
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let first = 6 * 195.3125n
meas tran ladder_current avg i(vrp) from=$&first to=$&stop
meas tran supply_current avg i(vsup) from=$&first to=$&stop

* find the lowest u that sets each bit
let failed = 0
let w = 0
while w lt 3
  echo "window $&w"
  let last_low = -1
  let first_high = -1
  let flips = 0
  let previous = 0
  let j = 0
  while j lt 25
    let n = 6 + w * 25 + j
    let tracking = n * 195.3125n + 150n
    let sample = (n + 1) * 195.3125n + 50n
    meas tran level_p find v(inp) at=$&tracking
    meas tran level_n find v(inn) at=$&tracking
    if w eq 0
      meas tran bit find v(t0) at=$&sample
    end
    if w eq 1
      meas tran bit find v(t1) at=$&sample
    end
    if w eq 2
      meas tran bit find v(t2) at=$&sample
    end
    let high = bit gt half
    if j gt 0
      if high ne previous
        let flips = flips + 1
      end
    end
    if high
      if first_high lt 0
        let first_high = j
        let u_high = level_p - level_n
      end
    else
      let last_low = j
      let u_low = level_p - level_n
    end
    let previous = high
    let j = j + 1
  end
  echo "bit $&w: $&flips flips, last low at step $&last_low, first high at step $&first_high"
  if flips eq 1 and first_high eq last_low + 1
    let threshold = (u_low + u_high) / 2
    if w eq 0
      echo "thr0_v = $&threshold"
    end
    if w eq 1
      echo "thr1_v = $&threshold"
    end
    if w eq 2
      echo "thr2_v = $&threshold"
    end
  else
    let failed = failed + 1
  end
  let w = w + 1
end
if failed gt 0
  echo "thresholds = not_found_or_not_monotonic"
end

* find the lowest top plate over the staircase, phase 1 starts included
* The window ends before the last clock, whose u lies past the third window.
let last = (clocks - 1) * 195.3125n
let outside = 10 * ((time lt first) + (time gt last))
let adder_top_min_v = min(vecmin(v(xquant.top_p) + outside), vecmin(v(xquant.top_n) + outside))
let threshold_top_min_v = min(vecmin(v(xquant.th0p) + outside), vecmin(v(xquant.th0n) + outside))
let threshold_top_min_v = min(threshold_top_min_v, min(vecmin(v(xquant.th1p) + outside), vecmin(v(xquant.th1n) + outside)))
let threshold_top_min_v = min(threshold_top_min_v, min(vecmin(v(xquant.th2p) + outside), vecmin(v(xquant.th2n) + outside)))
let top_min_v = min(adder_top_min_v, threshold_top_min_v)
echo "adder_top_min_v = $&adder_top_min_v"
echo "threshold_top_min_v = $&threshold_top_min_v"
echo "top_min_v = $&top_min_v"

let ladder_ua = -1e6 * ladder_current
let supply_ua = -1e6 * supply_current
echo "ladder_ua = $&ladder_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
