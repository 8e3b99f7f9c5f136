* clock_jitter: noise of the sampling edge's clock path at its switching points

* Drive the supply and the two-phase clock through 100 ohm
* Phase 1 falls at 92.6 ns, the edge after which p1 opens integrator 1's top-plate switches and ends
* input sampling. The DC value is the bias of the .noise runs, set by the search below.
vsup vdd 0 {vdd}
vphi1 phi1_src 0 dc 0 ac 1 PULSE(0 {vdd} 0 0.5n 0.5n 92.1n 195.3125n)
vphi2 phi2_src 0 0
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

* Place the clock buffers under test
xclk phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd 0 clockgen

* Load each output with its switch gates and wire, as clk_edges does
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

.csparam supply={vdd}

.control
* Record the sampling edge for the slew at each stage
echo "clock_jitter: sampling edge"
tran 2p 100n 90n 5p
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata clock_edge.txt v(vdd) v(phi1) v(xclk.n1b) v(xclk.n1) v(xclk.x1) v(p1)
destroy all

* Find the phase 1 input that puts each stage's output at half the supply
let half = supply/2
set half = "$&half"
echo "clock_jitter: DC transfer of the phase 1 path"
dc vphi1 0 $&supply 1m
set stage = 0
set input = phi1
foreach node xclk.n1b xclk.n1 xclk.x1 p1
  let stage = $stage + 1
  set stage = "$&stage"
  setplot dc1
  meas dc coarse when v($node)=$half
  let low = coarse - 2m
  let high = coarse + 2m
  dc vphi1 $&low $&high 2u
  meas dc bias when v($node)=$half
  set bias = "$&bias"
  alter vphi1 dc = $bias
  op
  let at = v($node)
  echo "stage$stage: $node at $&at V, phase 1 input $bias V"

  * Take the stage's small-signal gain from its input at the same point
  ac lin 1 1k 1k
  let gain = mag(v($node)) / mag(v($input))
  wrdata clock_gain_stage$stage gain
  set input = $node

  * Integrate each device's noise at the switching point, in V2 (KLU stays off: it breaks .noise)
  set sqrnoise
  noise v($node) vphi1 dec 20 100 20g 1
  set filetype = ascii
  write clock_noise_stage$stage
end
.endc
.end
