* bias_startup: bias start-up from 1 us and 100 us supply ramps

.param tramp=1u

* Ramp the supply from zero in each transient
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* Place the bias under test
xbias ibias1 ibias2 vdd 0 bias

* Load each output with an OTA bias diode and its wire
vmeas1 load1 ibias1 0
vmeas2 load2 ibias2 0
xload1 load1 load1 vdd vdd sg13_lv_pmos w=10u l=1u ng=4
xload2 load2 load2 vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xwire1 ibias1 0 cparasitic c=20f
xwire2 ibias2 0 cparasitic c=20f

* Seed the live state for the reference operating point
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd-0.55} v(xbias.x)=0.02

.control
set wr_singlescale
echo "bias_startup: live operating point"
op
let vsupply = v(vdd)
let iref = i(vmeas1)
let iref2 = i(vmeas2)
let idd = -i(vsup)
let iref_ua = iref*1e6
let iref2_ua = iref2*1e6
let core_ua = (idd - iref - iref2)*1e6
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
  if $ramp = 1
    tran 5n 21u 0 5n uic
  else
    tran 20n 120u 0 20n uic
  end

  * Find vdd crossing 90% and the last time outside the 5% band
  let i1 = i(vmeas1)
  let low = v(vdd) lt 0.9*$vsupply
  let t90 = vecmax(low*time)
  let bad = abs(i1 - $iref) gt 0.05*$iref
  let lastbad = vecmax(bad*time)
  let n = length(time)
  let endbad = bad[n-1]
  let final1 = i1[n-1]*1e6
  let final2 = i(vmeas2)[n-1]*1e6
  let start = 1e6*(lastbad - t90)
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
