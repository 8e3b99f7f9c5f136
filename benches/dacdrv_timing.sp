* dacdrv_timing: DAC driver enable, backstop, break-before-make and edges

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

* Drive sel and ready as the logic bridges do (0.2 ns edges)
* Periods 0 and 1 bring ready 3.6 ns after phase 2 rises (2 ns after p2d at tt), periods 2 and 3
* 10 ns later, periods 4 and 5 never. sel flips 20 ns into phase 2 of periods 4 and 5 to exercise
* break-before-make.
vsel sel_src 0 PWL(0 0 94.6n 0 94.8n {vdd} 289.9125n {vdd} 290.1125n 0 485.225n 0 485.425n {vdd} 680.5375n {vdd} 680.7375n 0 875.85n 0 876.05n {vdd} 898.90625n {vdd} 899.10625n 0 1094.21875n 0 1094.41875n {vdd})
vready ready_src 0 PWL(0 0 101.25625n 0 101.45625n {vdd} 197.3125n {vdd} 197.5125n 0 296.56875n 0 296.76875n {vdd} 392.625n {vdd} 392.825n 0 501.88125n 0 502.08125n {vdd} 587.9375n {vdd} 588.1375n 0 697.19375n 0 697.39375n {vdd} 783.25n {vdd} 783.45n 0)
rsel sel_src sel 100
rready ready_src ready 100

* Place the driver under test on its own supply
vdrv vdd_drv 0 {vdd}
xdrv sel ready p2d p2late hi hib lo lob vdd_drv 0 dacdrv

* Load each output with two switch gates and wire
xload_hi hi 0 cparasitic c=20f
xload_hib hib 0 cparasitic c=20f
xload_lo lo 0 cparasitic c=20f
xload_lob lob 0 cparasitic c=20f

.control
save v(hi) v(hib) v(lo) v(lob) v(ready) v(sel) v(p2d) v(p2late) v(phi2) v(vdd) i(vdrv)
echo "dacdrv_timing: six clock periods"
tran 10p 1174.875n 0 20p

* Set the thresholds from the supply
let vs = vecmax(v(vdd))
let v10 = 0.1*vs
set v10 = "$&v10"
let v50 = 0.5*vs
set v50 = "$&v50"
let v90 = 0.9*vs
set v90 = "$&v90"

* Measure ready to the outputs, ready early
meas tran t_p2d_0 WHEN v(p2d)=$v50 RISE=1
meas tran t_ready_0 WHEN v(ready)=$v50 RISE=1
meas tran t_ready_1 WHEN v(ready)=$v50 RISE=2
meas tran t_hi_0 WHEN v(hi)=$v50 RISE=1
meas tran t_hib_0 WHEN v(hib)=$v50 FALL=1
meas tran t_lo_1 WHEN v(lo)=$v50 RISE=1
meas tran t_lob_1 WHEN v(lob)=$v50 FALL=1
let ready_lead_ns = 1e9*(t_ready_0 - t_p2d_0)
echo "ready_after_p2d_ns = $&ready_lead_ns"
let ready_delay_ns = 1e9*max(max(t_hi_0, t_hib_0) - t_ready_0, max(t_lo_1, t_lob_1) - t_ready_1)
echo "ready_delay_ns = $&ready_delay_ns"

* Measure the outputs from phase 2, ready late and never
meas tran t_phi2_2 WHEN v(phi2)=$v50 RISE=3
meas tran t_out_2 WHEN v(hi)=$v50 RISE=2
meas tran t_late_2 WHEN v(p2late)=$v50 RISE=3
meas tran t_phi2_3 WHEN v(phi2)=$v50 RISE=4
meas tran t_out_3 WHEN v(lo)=$v50 RISE=2
meas tran t_late_3 WHEN v(p2late)=$v50 RISE=4
meas tran t_phi2_4 WHEN v(phi2)=$v50 RISE=5
meas tran t_out_4 WHEN v(hi)=$v50 RISE=3
meas tran t_late_4 WHEN v(p2late)=$v50 RISE=5
meas tran t_phi2_5 WHEN v(phi2)=$v50 RISE=6
meas tran t_out_5 WHEN v(lo)=$v50 RISE=4
meas tran t_late_5 WHEN v(p2late)=$v50 RISE=6
let late12_ns = 1e9*max(t_out_2 - t_phi2_2, t_out_3 - t_phi2_3)
echo "late12_ns = $&late12_ns"
let backstop_ns = 1e9*max(t_out_4 - t_phi2_4, t_out_5 - t_phi2_5)
echo "backstop_ns = $&backstop_ns"
let p2late_delay_ns = 1e9*max(t_out_4 - t_late_4, t_out_5 - t_late_5)
echo "p2late_to_out_ns = $&p2late_delay_ns"

* Measure break-before-make on the sel flips
meas tran t_hib_off WHEN v(hib)=$v50 RISE=3
meas tran t_lo_on WHEN v(lo)=$v50 RISE=3
meas tran t_hi_off WHEN v(hi)=$v50 FALL=3
meas tran t_lob_on WHEN v(lob)=$v50 FALL=3
meas tran t_lob_off WHEN v(lob)=$v50 RISE=4
meas tran t_hi_on WHEN v(hi)=$v50 RISE=4
meas tran t_lo_off WHEN v(lo)=$v50 FALL=4
meas tran t_hib_on WHEN v(hib)=$v50 FALL=4
let bbm_ns = 1e9*min(min(t_lo_on - t_hib_off, t_lob_on - t_hi_off), min(t_hi_on - t_lob_off, t_hib_on - t_lo_off))
echo "bbm_ns = $&bbm_ns"

* Integrate the time both switches of a side conduct at all
let refp_on = (v(hib) lt $v90) or (v(hi) gt $v10)
let refn_on = (v(lo) gt $v10) or (v(lob) lt $v90)
let both = refp_on and refn_on
let overlap = integ(both)
let overlap_ns = 1e9*vecmax(overlap)
echo "overlap_ns = $&overlap_ns"

* Measure 10-90% edges of the first assertion
let edge_ns = 0
meas tran hi_tr TRIG v(hi) VAL=$v10 RISE=1 TARG v(hi) VAL=$v90 RISE=1
meas tran hi_tf TRIG v(hi) VAL=$v90 FALL=1 TARG v(hi) VAL=$v10 FALL=1
let edge_ns = max(edge_ns, 1e9*max(hi_tr, hi_tf))
meas tran lo_tr TRIG v(lo) VAL=$v10 RISE=1 TARG v(lo) VAL=$v90 RISE=1
meas tran lo_tf TRIG v(lo) VAL=$v90 FALL=1 TARG v(lo) VAL=$v10 FALL=1
let edge_ns = max(edge_ns, 1e9*max(lo_tr, lo_tf))
meas tran hib_tr TRIG v(hib) VAL=$v10 RISE=1 TARG v(hib) VAL=$v90 RISE=1
meas tran hib_tf TRIG v(hib) VAL=$v90 FALL=1 TARG v(hib) VAL=$v10 FALL=1
let edge_ns = max(edge_ns, 1e9*max(hib_tr, hib_tf))
meas tran lob_tr TRIG v(lob) VAL=$v10 RISE=1 TARG v(lob) VAL=$v90 RISE=1
meas tran lob_tf TRIG v(lob) VAL=$v90 FALL=1 TARG v(lob) VAL=$v10 FALL=1
let edge_ns = max(edge_ns, 1e9*max(lob_tr, lob_tf))
echo "edge_ns = $&edge_ns"

* Report the driver supply current over the six periods
meas tran idrv AVG i(vdrv) FROM=0 TO=1171.875n
let idd_ua = -1e6*idrv
echo "idd_ua = $&idd_ua"
.endc
.end
