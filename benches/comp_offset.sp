Comparator input-referred offset by successive approximation

* supplies and references
vsup vdd 0 {vdd}
vrp refp_src 0 {vrefp}
rrp refp_src refp 20
vrn refn_src 0 {vrefn}
rrn refn_src refn 20
xladder refp refn thhi thlo vcm 0 ladder

* clocks, phase 2 first so that the top plates are reset before the decision
* Both start high, so the operating point has the comparator in reset and the top plates at refn.
vp2 p2_src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
rp2 p2_src p2 100
vclk clk_src 0 PULSE({vdd} 0 190.25625n 0.5n 0.5n 102.2125n 195.3125n)
rclk clk_src clk 100

* bottom plates step by +-step/2 in phase 1, back 1 ns after the decision
* Each is driven through an adder switch, held closed as it is in phase 1.
.param step=0
vbp bot_p_src 0 PULSE({vicm} {vicm+step/2} 98.65625n 0.5n 0.5n 92.1n 195.3125n)
rbp bot_p_src bot_p_in 1k
xtbp bot_p_in bot_p vdd 0 vdd 0 tgate wn=1u wp=2u l=0.5u
vbn bot_n_src 0 PULSE({vicm} {vicm-step/2} 98.65625n 0.5n 0.5n 92.1n 195.3125n)
rbn bot_n_src bot_n_in 1k
xtbn bot_n_in bot_n vdd 0 vdd 0 tgate wn=1u wp=2u l=0.5u

* one comparator's share of the adder, a third of its capacitors and loads per side
xcp inp bot_p cap_cmim w=9.7u l=9.7u
xcn inn bot_n cap_cmim w=9.7u l=9.7u
xcbp bot_p 0 cparasitic c=11f
xcbn bot_n 0 cparasitic c=11f

* top-plate reset to refn
xmrp inp p2 refn 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
xmrn inn p2 refn 0 sg13_lv_nmos w=0.2u l=0.13u ng=1

* top-plate wire
xctp inp 0 cparasitic c=4f
xctn inn 0 cparasitic c=4f

* threshold inputs sampled from vcm as in the quantizer
xcrp thp thp_bottom cap_cmim w=9.7u l=9.7u
xcrn thn thn_bottom cap_cmim w=9.7u l=9.7u
xmtp thp p2 refn 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
xmtn thn p2 refn 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
xtrp vcm thp_bottom vdd 0 vdd 0 tgate wn=1u wp=2u l=0.5u
xtrn vcm thn_bottom vdd 0 vdd 0 tgate wn=1u wp=2u l=0.5u
xcthp thp 0 cparasitic c=5f
xcthn thn 0 cparasitic c=5f
xcbtp thp_bottom 0 cparasitic c=11f
xcbtn thn_bottom 0 cparasitic c=11f

* comparator on the mid threshold
xdut inp inn thp thn clk q qb valid vdd 0 comparator
xcq q 0 cparasitic c=5f
xcqb qb 0 cparasitic c=5f
xcv valid 0 cparasitic c=5f
.nodeset v(xdut.latch_q)=0 v(xdut.latch_qb)={vdd}

.control
* halve the bracket of the bottom-plate step nine times, 0.16 mV resolution
save v(q) v(inp) v(inn) v(thp) v(thn) v(vdd)
set low = -0.04
set high = 0.04
set input_low = -1
set input_high = 1
let count = 0
while count lt 9
  let middle = ($low + $high) / 2
  alterparam step = $&middle
  reset
  tran 50p 200n
  meas tran decision find v(q) at=200n
  meas tran supply find v(vdd) at=1n
  meas tran top_p find v(inp) at=190n
  meas tran top_n find v(inn) at=190n
  meas tran threshold_p find v(thp) at=190n
  meas tran threshold_n find v(thn) at=190n
  let input = (top_p - top_n) - (threshold_p - threshold_n)
  if decision gt 0.5 * supply
    set high = "$&middle"
    set input_high = "$&input"
  else
    set low = "$&middle"
    set input_low = "$&input"
  end
  echo "step $&count: bottom $&middle V, comparator input $&input V, q $&decision V"
  let count = count + 1
  destroy all
end
if abs($input_high - $input_low) lt 1m
  let offset = 1000 * ($input_low + $input_high) / 2
  echo "offset_mv = $&offset"
else
  echo "offset_mv = out_of_range"
end
.endc
.end
