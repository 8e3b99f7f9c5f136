* bias_startup: bias start-up from 1 us and 100 us supply ramps

.param tramp=1u

* Ramp the supply from zero in each transient
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* Place the bias under test, its own supply current measured apart from the OTAs'
vcore vdd vdd_bias 0
xbias ibias1 ibias2 vdd_bias 0 bias

* Clock the OTAs from t = 0 with phases that follow the supply
.param period=195.3125n
.csparam period={period}
vp1_shape p1_shape 0 PULSE(0 1 97.65625n 0.5n 0.5n 92.1n {period})
vp2_shape p2_shape 0 PULSE(1 0 92.6n 0.5n 0.5n 102.2125n {period})
bp1 p1_src 0 V = v(vdd) * v(p1_shape)
bp1b p1b_src 0 V = v(vdd) * (1 - v(p1_shape))
bp2 p2_src 0 V = v(vdd) * v(p2_shape)
bp2b p2b_src 0 V = v(vdd) * (1 - v(p2_shape))
rp1 p1_src p1 100
rp1b p1b_src p1b 100
rp2 p2_src p2 100
rp2b p2b_src p2b 100
* The chopper toggles as phase 2 falls, where the modulator's toggles as p2d falls.
xchop p2b p2 chop1 chop1b chop2 chop2b vdd 0 chopgen

* Feed the CMFB the ladder mid tap, which follows the supply
bmid mid 0 V = ({vrefp} + {vrefn}) / 2 * v(vdd) / {vdd}
rmid mid vcm 15k
xcvcm vcm 0 cap_cmim w=25.8u l=25.8u

* Load each output with its OTA
* Each OTA is closed at DC by dividers that put its inputs at half its outputs, near the 0.3 V of
* the integrators, and drives its integrating and sampling load.
vmeas1 load1 ibias1 0
vmeas2 load2 ibias2 0
xota1 sum1p sum1n out1p out1n load1 vcm p1 p1b p2 p2b chop1 chop1b chop2 chop2b vdd 0 ota1
rf1p out1p sum1n 400k
rg1p sum1n 0 400k
rf1n out1n sum1p 400k
rg1n sum1p 0 400k
cl1p out1p 0 2p
cl1n out1n 0 2p
xota2 sum2p sum2n out2p out2n load2 vcm p1 p1b p2 p2b vdd 0 ota2
rf2p out2p sum2n 400k
rg2p sum2n 0 400k
rf2n out2n sum2p 400k
rg2n sum2p 0 400k
cl2p out2p 0 2p
cl2n out2n 0 2p
xwire1 ibias1 0 cparasitic c=20f
xwire2 ibias2 0 cparasitic c=20f

* Seed the live state for the reference operating point
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd-0.55} v(xbias.x)=0.02

.control
set wr_singlescale
echo "bias_startup: live operating point"
* Shunt every node with 10 Gohm for the operating point alone. The OTAs' CMFB nodes have no DC
* path, and with OTA1's extracted netlist 1 Tohm still found no operating point at ss, 105 C. The
* shunts move ibias1 by under 0.01%, and in the transients they stopped the 100 us ramp on
* 'timestep too small' at ss_cold, so they are lifted after the operating point.
option rshunt=1e10
op
option rshunt=1e30
let vsupply = v(vdd)
let iref = i(vmeas1)
let iref2 = i(vmeas2)
let icore = i(vcore)
let iref_ua = iref*1e6
let iref2_ua = iref2*1e6
let core_ua = icore*1e6
echo "iref_ua = $&iref_ua"
echo "iref2_ua = $&iref2_ua"
echo "core_ua = $&core_ua"
let live = (iref gt 6e-6) and (iref lt 16e-6) and (iref2 gt 3e-6) and (iref2 lt 8e-6)
set vsupply = "$&vsupply"
set iref = "$&iref"
set live = "$&live"
if live = 0
  echo "bias_startup: live current outside 6 to 16 uA (ibias1) or 3 to 8 uA (ibias2), no start-up figure"
end

* Run the fast ramp, then the slow one
set worst = 0
set settled = 1
foreach ramp 1 100
  echo "bias_startup: $ramp us ramp"
  alterparam tramp = {$ramp}u
  reset
  * Take 40 or 10 print steps a clock, so one clock is a whole number of steps
  * Internal steps stay under 2 ns on the 1 us ramp and under 5 ns on the 100 us ramp. Each ceiling
  * was set by a 'timestep too small' stop at a quiet time point: with 5 ns the 1 us ramp stopped so
  * at tt with OTA1's merged netlist, and with 20 ns the 100 us ramp of the planted fault stopped so
  * at ss_cold (doc/notes/bias-startup-cold-wcs.md).
  if $ramp = 1
    tran 4.8828125n 21u 0 2n uic
    set steps = 40
  else
    tran 19.53125n 120u 0 5n uic
    set steps = 10
  end
  rusage trantime
  rusage tranpoints

  * Find vdd crossing 90%
  let low = v(vdd) lt 0.9*$vsupply
  let t90 = vecmax(low*time)
  set t90 = "$&t90"

  * Average each load current over one clock
  * The clock edges move charge in and out of ibias1 through the OTAs' mirror gates, about 20% of
  * the current at each edge, so only the average over a clock is compared with the band.
  let charge1 = integ(i(vmeas1))
  let charge2 = integ(i(vmeas2))
  linearize charge1 charge2
  let n = length(time)
  let i1 = (charge1[$steps, n - 2] - charge1[0, n - 2 - $steps]) / period
  let i2 = (charge2[$steps, n - 2] - charge2[0, n - 2 - $steps]) / period
  let clock_end = time[$steps, n - 2]

  * Find the last clock outside the 5% band
  let bad = abs(i1 - $iref) gt 0.05*$iref
  let lastbad = vecmax(bad*clock_end)
  let m = length(i1)
  let endbad = bad[m-1]
  let final1 = i1[m-1]*1e6
  let final2 = i2[m-1]*1e6
  let start = 1e6*(lastbad - $t90)
  if start < 0
    let start = 0
  end
  echo "settled1_ua_$ramp = $&final1"
  echo "settled2_ua_$ramp = $&final2"
  if endbad > 0
    echo "bias_startup: $ramp us ramp never settled within 5% of the live current"
    set settled = 0
  else
    echo "start_us_$ramp = $&start"
    if start > $worst
      set worst = "$&start"
    end
  end
end

* Report the worse ramp only when both are valid
if ($live > 0) and ($settled > 0)
  echo "start_us = $worst"
else
  echo "start_us = failed"
end
.endc
.end
