Comparator decision time at 1 mV overdrive

* supplies and references
vsup vdd 0 {vdd}
vrp refp_src 0 {vrefp}
rrp refp_src refp 20
vrn refn_src 0 {vrefn}
rrn refn_src refn 20
xladder refp refn thhi thlo vcm 0 ladder

* clocks, phase 2 first so that the top plates are reset before each decision
* Both start high, so the operating point has the comparator in reset and the top plates at refn.
vp2 p2_src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
rp2 p2_src p2 100
vclk clk_src 0 PULSE({vdd} 0 190.25625n 0.5n 0.5n 102.2125n 195.3125n)
rclk clk_src clk 100

* bottom plates step by +step/2, -step/2 and +step/2 in three phase 1 intervals
* Each is driven through an adder switch, held closed as it is in phase 1.
.param step=10m
.param half={step/2}
vbp bot_p_src 0 PWL(0 {vicm} 98.65625n {vicm} 99.15625n {vicm+half} 191.25625n {vicm+half} 191.75625n {vicm}
+ 293.96875n {vicm} 294.46875n {vicm-half} 386.56875n {vicm-half} 387.06875n {vicm}
+ 489.28125n {vicm} 489.78125n {vicm+half} 581.88125n {vicm+half} 582.38125n {vicm})
rbp bot_p_src bot_p_in 1k
xtbp bot_p_in bot_p vdd 0 vdd 0 tgate wn=1u wp=2u l=0.5u
vbn bot_n_src 0 PWL(0 {vicm} 98.65625n {vicm} 99.15625n {vicm-half} 191.25625n {vicm-half} 191.75625n {vicm}
+ 293.96875n {vicm} 294.46875n {vicm+half} 386.56875n {vicm+half} 387.06875n {vicm}
+ 489.28125n {vicm} 489.78125n {vicm-half} 581.88125n {vicm-half} 582.38125n {vicm})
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
save v(q) v(inp) v(inn) v(thp) v(thn) v(clk) v(valid) v(vdd)

* scale the bottom step so that the comparator sees 1 mV against its threshold
echo "calibrating the input step"
tran 50p 192n
meas tran top_p find v(inp) at=190n
meas tran top_n find v(inn) at=190n
meas tran threshold_p find v(thp) at=190n
meas tran threshold_n find v(thn) at=190n
let gain = ((top_p - top_n) - (threshold_p - threshold_n)) / 10m
let scaled = 1m / gain
echo "top-plate gain $&gain, bottom step $&scaled V"
set scaled = "$&scaled"
destroy all
alterparam step = $scaled
reset

* decide on +1 mV, -1 mV and +1 mV
echo "deciding three times"
tran 20p 600n
meas tran supply find v(vdd) at=1n
let level = 0.5 * supply
let worst = 0
let wrong = 0
let period = 0
while period lt 3
  let edge = 190.5n + period * 195.3125n
  let early = edge - 2n
  let settle = edge + 10n
  meas tran top_p find v(inp) at=$&edge
  meas tran top_n find v(inn) at=$&edge
  meas tran threshold_p find v(thp) at=$&edge
  meas tran threshold_n find v(thn) at=$&edge
  meas tran decision find v(q) at=$&settle
  let delay = -1
  meas tran delay trig v(clk) val=$&level fall=1 td=$&early targ v(valid) val=$&level rise=1 td=$&early
  let overdrive = 1000 * ((top_p - top_n) - (threshold_p - threshold_n))
  let expected = (period eq 1) ? 0 : 1
  if (decision gt level) ne expected
    let wrong = wrong + 1
  end
  if delay lt 0
    let wrong = wrong + 1
  end
  if delay gt worst
    let worst = delay
  end
  echo "decision $&period: overdrive $&overdrive mV, q $&decision V, delay $&delay s"
  let period = period + 1
end
if wrong eq 0
  let figure = worst * 1e9
  echo "t_decide_ns = $&figure"
else
  echo "t_decide_ns = wrong_or_missing_decision"
end
.endc
.end
