* chop_timing: chopper divider toggling and break before make

* Drive the supply and the two-phase clock through 100 ohm
vsup vdd 0 {vdd}
Vphi1 phi1_src 0 PULSE(0 {vdd} 0 0.5n 0.5n 92.1n 195.3125n)
Vphi2 phi2_src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* Place the clock buffers with their switch loads
xclk phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd 0 clockgen
xload_p1 p1 0 cparasitic c=300f
xload_p1b p1b 0 cparasitic c=300f
xload_p2 p2 0 cparasitic c=300f
xload_p2b p2b 0 cparasitic c=300f
xload_p1d p1d 0 cparasitic c=500f
xload_p1db p1db 0 cparasitic c=500f
xload_p2d p2d 0 cparasitic c=500f
xload_p2db p2db 0 cparasitic c=500f
xload_clkc clkc 0 cparasitic c=100f
xload_p2late p2late 0 cparasitic c=50f

* Place the divider on its own supply
vdiv vdd_div 0 {vdd}
xchop p2db p2d chop1 chop1b chop2 chop2b vdd_div 0 chopgen

* Load each phase with OTA1's chopper gates: 36 um of nmos on chop1 and chop2, 10 um of pmos on
* chop1b and chop2b, and wire
xload_chop1 chop1 0 cparasitic c=70f
xload_chop2 chop2 0 cparasitic c=70f
xload_chop1b chop1b 0 cparasitic c=30f
xload_chop2b chop2b 0 cparasitic c=30f

* start the chopper divider in one state, because its latches give the operating point two solutions
.nodeset v(xchop.slave)=0 v(xchop.slaveb)={vdd} v(xchop.state)=0 v(xchop.master)={vdd} v(xchop.masterb)=0

* shunt every node with 1 TOhm, because without it the operating point at ss_cold ends in NaN
.option rshunt=1e12

.control
save v(chop1) v(chop2) v(chop1b) v(chop2b) v(p2d) v(p2) v(vdd)
echo "chop_timing: ten clock periods"
tran 10p 1953.125n 0 20p

* Set the thresholds from the supply
let vs = vecmax(v(vdd))
let v10 = 0.1*vs
let v90 = 0.9*vs

* Time both nmos phases are above 10 %, and both pmos phases below 90 %, after the first clock
let both_n = (v(chop1) gt v10) * (v(chop2) gt v10) * (time gt 195n)
let both_p = (v(chop1b) lt v90) * (v(chop2b) lt v90) * (time gt 195n)
let overlap_n = integ(both_n)
let overlap_p = integ(both_p)
let overlap = 1e9 * (overlap_n[length(overlap_n) - 1] + overlap_p[length(overlap_p) - 1])
echo "overlap_ns = $&overlap"

* Time three rising edges of chop1: one every second clock
let half = vs / 2
set half = "$&half"
meas tran t_first when v(chop1)=$half rise=1 from=195n
meas tran t_third when v(chop1)=$half rise=3 from=195n
let period = (t_third - t_first) / 2 * 1e9
echo "chop_period_ns = $&period"

* Time from p2d falling to chop1 on, which must end before p1d rises about 5 ns later
let tfrom = t_first - 10e-9
set tfrom = "$&tfrom"
meas tran t_p2d when v(p2d)=$half fall=1 from=$tfrom
let delay = (t_first - t_p2d) * 1e9
echo "chop_delay_ns = $&delay"
.endc
.end
