* clk_edges: clock buffer edges, phase gaps, delays and supply current

* Drive the supply and the two-phase clock through 100 ohm
vsup vdd 0 {vdd}
Vphi1 phi1_src 0 PULSE(0 {vdd} 0 0.5n 0.5n 92.1n 195.3125n)
Vphi2 phi2_src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* Place the clock buffers under test
xclk phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd 0 clockgen

* Load each output with its switch gates and wire
xload_p1 p1 0 cparasitic c=300f
xload_p1b p1b 0 cparasitic c=300f
xload_p1d p1d 0 cparasitic c=500f
xload_p1db p1db 0 cparasitic c=500f
xload_p2 p2 0 cparasitic c=300f
xload_p2b p2b 0 cparasitic c=300f
xload_p2d p2d 0 cparasitic c=500f
xload_p2db p2db 0 cparasitic c=500f
xload_p2late p2late 0 cparasitic c=50f
xload_clkc clkc 0 cparasitic c=100f

.control
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p2late) v(clkc) v(phi1) v(phi2) i(vsup) v(vdd)
echo "clk_edges: two clock periods"
tran 10p 400n 0 20p

* Set the thresholds from the supply
let vs = vecmax(v(vdd))
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
set v10 = "$&v10"
set v50 = "$&v50"
set v90 = "$&v90"

* Measure 10-90% edges in the second period
meas tran p1_tr TRIG v(p1) VAL=$v10 RISE=1 TD=190n TARG v(p1) VAL=$v90 RISE=1 TD=190n
meas tran p1_tf TRIG v(p1) VAL=$v90 FALL=1 TD=190n TARG v(p1) VAL=$v10 FALL=1 TD=190n
meas tran p1b_tr TRIG v(p1b) VAL=$v10 RISE=1 TD=190n TARG v(p1b) VAL=$v90 RISE=1 TD=190n
meas tran p1b_tf TRIG v(p1b) VAL=$v90 FALL=1 TD=190n TARG v(p1b) VAL=$v10 FALL=1 TD=190n
meas tran p1d_tr TRIG v(p1d) VAL=$v10 RISE=1 TD=190n TARG v(p1d) VAL=$v90 RISE=1 TD=190n
meas tran p1d_tf TRIG v(p1d) VAL=$v90 FALL=1 TD=190n TARG v(p1d) VAL=$v10 FALL=1 TD=190n
meas tran p1db_tr TRIG v(p1db) VAL=$v10 RISE=1 TD=190n TARG v(p1db) VAL=$v90 RISE=1 TD=190n
meas tran p1db_tf TRIG v(p1db) VAL=$v90 FALL=1 TD=190n TARG v(p1db) VAL=$v10 FALL=1 TD=190n
meas tran p2_tr TRIG v(p2) VAL=$v10 RISE=1 TD=190n TARG v(p2) VAL=$v90 RISE=1 TD=190n
meas tran p2_tf TRIG v(p2) VAL=$v90 FALL=1 TD=190n TARG v(p2) VAL=$v10 FALL=1 TD=190n
meas tran p2b_tr TRIG v(p2b) VAL=$v10 RISE=1 TD=190n TARG v(p2b) VAL=$v90 RISE=1 TD=190n
meas tran p2b_tf TRIG v(p2b) VAL=$v90 FALL=1 TD=190n TARG v(p2b) VAL=$v10 FALL=1 TD=190n
meas tran p2d_tr TRIG v(p2d) VAL=$v10 RISE=1 TD=190n TARG v(p2d) VAL=$v90 RISE=1 TD=190n
meas tran p2d_tf TRIG v(p2d) VAL=$v90 FALL=1 TD=190n TARG v(p2d) VAL=$v10 FALL=1 TD=190n
meas tran p2db_tr TRIG v(p2db) VAL=$v10 RISE=1 TD=190n TARG v(p2db) VAL=$v90 RISE=1 TD=190n
meas tran p2db_tf TRIG v(p2db) VAL=$v90 FALL=1 TD=190n TARG v(p2db) VAL=$v10 FALL=1 TD=190n
meas tran p2late_tr TRIG v(p2late) VAL=$v10 RISE=1 TD=190n TARG v(p2late) VAL=$v90 RISE=1 TD=190n
meas tran p2late_tf TRIG v(p2late) VAL=$v90 FALL=1 TD=190n TARG v(p2late) VAL=$v10 FALL=1 TD=190n
meas tran clkc_tr TRIG v(clkc) VAL=$v10 RISE=1 TD=190n TARG v(clkc) VAL=$v90 RISE=1 TD=190n
meas tran clkc_tf TRIG v(clkc) VAL=$v90 FALL=1 TD=190n TARG v(clkc) VAL=$v10 FALL=1 TD=190n
let edge_ns = 0
let p1_edge_ns = 1e9*max(p1_tr, p1_tf)
echo "p1_edge_ns = $&p1_edge_ns"
let edge_ns = max(edge_ns, p1_edge_ns)
let p1b_edge_ns = 1e9*max(p1b_tr, p1b_tf)
echo "p1b_edge_ns = $&p1b_edge_ns"
let edge_ns = max(edge_ns, p1b_edge_ns)
let p1d_edge_ns = 1e9*max(p1d_tr, p1d_tf)
echo "p1d_edge_ns = $&p1d_edge_ns"
let edge_ns = max(edge_ns, p1d_edge_ns)
let p1db_edge_ns = 1e9*max(p1db_tr, p1db_tf)
echo "p1db_edge_ns = $&p1db_edge_ns"
let edge_ns = max(edge_ns, p1db_edge_ns)
let p2_edge_ns = 1e9*max(p2_tr, p2_tf)
echo "p2_edge_ns = $&p2_edge_ns"
let edge_ns = max(edge_ns, p2_edge_ns)
let p2b_edge_ns = 1e9*max(p2b_tr, p2b_tf)
echo "p2b_edge_ns = $&p2b_edge_ns"
let edge_ns = max(edge_ns, p2b_edge_ns)
let p2d_edge_ns = 1e9*max(p2d_tr, p2d_tf)
echo "p2d_edge_ns = $&p2d_edge_ns"
let edge_ns = max(edge_ns, p2d_edge_ns)
let p2db_edge_ns = 1e9*max(p2db_tr, p2db_tf)
echo "p2db_edge_ns = $&p2db_edge_ns"
let edge_ns = max(edge_ns, p2db_edge_ns)
let p2late_edge_ns = 1e9*max(p2late_tr, p2late_tf)
echo "p2late_edge_ns = $&p2late_edge_ns"
let edge_ns = max(edge_ns, p2late_edge_ns)
let clkc_edge_ns = 1e9*max(clkc_tr, clkc_tf)
echo "clkc_edge_ns = $&clkc_edge_ns"
let edge_ns = max(edge_ns, clkc_edge_ns)
echo "edge_ns = $&edge_ns"

* Find the 50% crossings of the second period
meas tran t_p1_r WHEN v(p1)=$v50 RISE=1 TD=190n
meas tran t_p1_f WHEN v(p1)=$v50 FALL=1 TD=190n
meas tran t_p1d_r WHEN v(p1d)=$v50 RISE=1 TD=190n
meas tran t_p1d_f WHEN v(p1d)=$v50 FALL=1 TD=190n
meas tran t_clkc_r WHEN v(clkc)=$v50 RISE=1 TD=190n
meas tran t_clkc_f WHEN v(clkc)=$v50 FALL=1 TD=190n
meas tran t_p1b_f WHEN v(p1b)=$v50 FALL=1 TD=190n
meas tran t_p1b_r WHEN v(p1b)=$v50 RISE=1 TD=190n
meas tran t_p1db_f WHEN v(p1db)=$v50 FALL=1 TD=190n
meas tran t_p1db_r WHEN v(p1db)=$v50 RISE=1 TD=190n
meas tran t_p2_r WHEN v(p2)=$v50 RISE=1 TD=195n
meas tran t_p2_f WHEN v(p2)=$v50 FALL=1 TD=195n
meas tran t_p2d_r WHEN v(p2d)=$v50 RISE=1 TD=195n
meas tran t_p2d_f WHEN v(p2d)=$v50 FALL=1 TD=195n
meas tran t_p2late_r WHEN v(p2late)=$v50 RISE=1 TD=195n
meas tran t_p2late_f WHEN v(p2late)=$v50 FALL=1 TD=195n
meas tran t_p2b_f WHEN v(p2b)=$v50 FALL=1 TD=195n
meas tran t_p2b_r WHEN v(p2b)=$v50 RISE=1 TD=195n
meas tran t_p2db_f WHEN v(p2db)=$v50 FALL=1 TD=195n
meas tran t_p2db_r WHEN v(p2db)=$v50 RISE=1 TD=195n
meas tran t_p2_f0 WHEN v(p2)=$v50 FALL=1 TD=100n
meas tran t_p2b_r0 WHEN v(p2b)=$v50 RISE=1 TD=100n
meas tran t_p2d_f0 WHEN v(p2d)=$v50 FALL=1 TD=100n
meas tran t_p2db_r0 WHEN v(p2db)=$v50 RISE=1 TD=100n
meas tran t_p2late_f0 WHEN v(p2late)=$v50 FALL=1 TD=100n
meas tran t_phi2_r WHEN v(phi2)=$v50 RISE=1 TD=195n

* Report the delays
let p1d_delay_ns = 1e9*(t_p1d_f - t_p1_f)
echo "p1d_delay_ns = $&p1d_delay_ns"
let p2d_rise_delay_ns = 1e9*(t_p2d_r - t_p2_r)
echo "p2d_rise_delay_ns = $&p2d_rise_delay_ns"
let p2d_fall_delay_ns = 1e9*(t_p2d_f - t_p2_f)
echo "p2d_fall_delay_ns = $&p2d_fall_delay_ns"
let p2late_ns = 1e9*(t_p2late_r - t_phi2_r)
echo "p2late_ns = $&p2late_ns"
let clkc_skew_ns = 1e9*(t_clkc_f - t_p1_f)
echo "clkc_skew_ns = $&clkc_skew_ns"
let clkc_lag_ns = 1e9*(t_clkc_r - t_p1d_r)
echo "clkc_lag_ns = $&clkc_lag_ns"
let skew_ns = 1e9*max(max(abs(t_p1b_r - t_p1_f), abs(t_p1db_r - t_p1d_f)), max(abs(t_p2b_f - t_p2_r), abs(t_p2db_f - t_p2d_r)))
echo "pair_skew_ns = $&skew_ns"

* Report gaps between the last switch off and the first switch on
let off1 = max(max(t_p1_f, t_p1b_r), max(t_p1d_f, t_p1db_r))
let on2 = min(min(min(t_p2_r, t_p2b_f), min(t_p2d_r, t_p2db_f)), t_p2late_r)
let gap12_ns = 1e9*(on2 - off1)
echo "gap12_ns = $&gap12_ns"
let off2 = max(max(max(t_p2_f0, t_p2b_r0), max(t_p2d_f0, t_p2db_r0)), t_p2late_f0)
let on1 = min(min(t_p1_r, t_p1b_f), min(t_p1d_r, t_p1db_f))
let gap21_ns = 1e9*(on1 - off2)
echo "gap21_ns = $&gap21_ns"
let gap_ns = min(gap12_ns, gap21_ns)
echo "gap_ns = $&gap_ns"

* Report supply current over the second period
meas tran iavg AVG i(vsup) FROM=195.3125n TO=390.625n
let idd_ua = -1e6*iavg
echo "idd_ua = $&idd_ua"
.endc
.end
