* Two-bit flash quantizer with passive adder
.subckt quantizer inp inn x1p x1n x2p x2n refp refn vcm t0 t1 t2 valid0 valid1 valid2
+ p1 p1b p1d p1db p2 p2b p2d p2db clkc dither_up dither_up_b dither_down dither_down_b
+ dither_hold dither_hold_b vdd vss

* adder, positive side, u : x1 : x2 = 97 : 195 : 136 fF
XCUP top_p bottom_up cap_cmim w=8u l=8u
XC1AP top_p bottom_x1p cap_cmim w=8u l=8u
XC1BP top_p bottom_x1p cap_cmim w=8u l=8u
XC2P top_p bottom_x2p cap_cmim w=8u l=11.2u

* adder, negative side
XCUN top_n bottom_un cap_cmim w=8u l=8u
XC1AN top_n bottom_x1n cap_cmim w=8u l=8u
XC1BN top_n bottom_x1n cap_cmim w=8u l=8u
XC2N top_n bottom_x2n cap_cmim w=8u l=11.2u

* bottom plates track in phase 1
* Mid-rail switches at L 0.5 um are 16.5 kOhm at 0.6 V at ss_cold (tgate table), 3.2 ns with the
* x1 branch, so the bottoms settle in well under the 92.6 ns phase.
XSUP inp bottom_up p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XS1P x1p bottom_x1p p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XS2P x2p bottom_x2p p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XSUN inn bottom_un p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XS1N x1n bottom_x1n p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XS2N x2n bottom_x2n p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u

* bottom plates to vcm in phase 2
XRUP vcm bottom_up p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XR1P vcm bottom_x1p p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XR2P vcm bottom_x2p p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XRUN vcm bottom_un p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XR1N vcm bottom_x1n p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XR2N vcm bottom_x2n p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u

* dither capacitors
* 16.2 fF is a sixth of the u unit (97.3 fF). A 0.6 V differential step on their bottom plates is
* then +-100 mV at y, whatever the top-plate load.
XCDP top_p bottom_dp cap_cmim w=3.235u l=3.235u
XCDN top_n bottom_dn cap_cmim w=3.235u l=3.235u

* dither bottom plates to vcm in phase 2, and in both phases with the mode off
XRDP vcm bottom_dp p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XRDN vcm bottom_dn p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XHDP vcm bottom_dp dither_hold dither_hold_b vdd vss tgate wn=1u wp=2u l=0.5u
XHDN vcm bottom_dn dither_hold dither_hold_b vdd vss tgate wn=1u wp=2u l=0.5u

* dither bottom plates to the selected reference in phase 1
XSDP select_dp bottom_dp p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XSDN select_dn bottom_dn p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u

* select refp or refn by the dither bit, p side up for d = 1
* The logic changes the selection just after phase 1 falls, so these nodes move in phase 2 while
* the series switches above are open, and the bottom plates never see the change. One device
* suffices at each reference, as at the top-plate switches.
XMDPH select_dp dither_up_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDPL select_dp dither_down refn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMDNH select_dn dither_down_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDNL select_dn dither_up refn vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* top plates to refn in phase 2
XMTP top_p p2 refn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMTN top_n p2 refn vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* reference ladder
XLAD refp refn thhi thlo vcm vss ladder

* threshold replicas
* Each threshold input sits on a third of the adder: 143 fF reset to refn in phase 2 with its
* bottom at vcm, then moved to a tap in phase 1 through the same switch as an adder branch.
* The threshold scale follows the common mode of the two pairs closely, so both pairs must see
* the same reset step and kickback. The taps are vcm +-45.5 mV, and 4.4 x 91 mV = 0.4 V at y.
* Each also carries a third of the dither capacitor and its wire (6.1 fF), held still, so that it
* stays a third of the adder and the thresholds stay where they are in y.
XCR0 th0p th0p_bottom cap_cmim w=9.7u l=9.7u
XCRD0 th0p vss cap_cmim w=1.96u l=1.96u
XMR0 th0p p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR0 thlo th0p_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR0 vcm th0p_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XCR1 th0n th0n_bottom cap_cmim w=9.7u l=9.7u
XCRD1 th0n vss cap_cmim w=1.96u l=1.96u
XMR1 th0n p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR1 thhi th0n_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR1 vcm th0n_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XCR2 th1p th1p_bottom cap_cmim w=9.7u l=9.7u
XCRD2 th1p vss cap_cmim w=1.96u l=1.96u
XMR2 th1p p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR2 vcm th1p_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR2 vcm th1p_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XCR3 th1n th1n_bottom cap_cmim w=9.7u l=9.7u
XCRD3 th1n vss cap_cmim w=1.96u l=1.96u
XMR3 th1n p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR3 vcm th1n_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR3 vcm th1n_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XCR4 th2p th2p_bottom cap_cmim w=9.7u l=9.7u
XCRD4 th2p vss cap_cmim w=1.96u l=1.96u
XMR4 th2p p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR4 thhi th2p_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR4 vcm th2p_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u
XCR5 th2n th2n_bottom cap_cmim w=9.7u l=9.7u
XCRD5 th2n vss cap_cmim w=1.96u l=1.96u
XMR5 th2n p2 refn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XSR5 thlo th2n_bottom p1d p1db vdd vss tgate wn=1u wp=2u l=0.5u
XRR5 vcm th2n_bottom p2d p2db vdd vss tgate wn=1u wp=2u l=0.5u

* comparators, t0 = (y > -0.4 V), t1 = (y > 0), t2 = (y > 0.4 V)
XQ0 top_p top_n th0p th0n clkc t0 qb0 valid0 vdd vss comparator
XQ1 top_p top_n th1p th1n clkc t1 qb1 valid1 vdd vss comparator
XQ2 top_p top_n th2p th2n clkc t2 qb2 valid2 vdd vss comparator

* bottom-plate and wire loads
XPUP bottom_up vss cparasitic c=9f
XP1P bottom_x1p vss cparasitic c=14f
XP2P bottom_x2p vss cparasitic c=11f
XPUN bottom_un vss cparasitic c=9f
XP1N bottom_x1n vss cparasitic c=14f
XP2N bottom_x2n vss cparasitic c=11f
XPTP top_p vss cparasitic c=10f
XPTN top_n vss cparasitic c=10f
XPDTP top_p vss cparasitic c=2f
XPDTN top_n vss cparasitic c=2f
XPDBP bottom_dp vss cparasitic c=8f
XPDBN bottom_dn vss cparasitic c=8f
XPDSP select_dp vss cparasitic c=4f
XPDSN select_dn vss cparasitic c=4f
XPR0T th0p vss cparasitic c=5f
XPR0B th0p_bottom vss cparasitic c=11f
XPR1T th0n vss cparasitic c=5f
XPR1B th0n_bottom vss cparasitic c=11f
XPR2T th1p vss cparasitic c=5f
XPR2B th1p_bottom vss cparasitic c=11f
XPR3T th1n vss cparasitic c=5f
XPR3B th1n_bottom vss cparasitic c=11f
XPR4T th2p vss cparasitic c=5f
XPR4B th2p_bottom vss cparasitic c=11f
XPR5T th2n vss cparasitic c=5f
XPR5B th2n_bottom vss cparasitic c=11f
XPK1 p1d vss cparasitic c=14f
XPK2 p1db vss cparasitic c=14f
XPK3 p2d vss cparasitic c=14f
XPK4 p2db vss cparasitic c=14f
XPK5 p2 vss cparasitic c=10f
XPK6 clkc vss cparasitic c=5f
XPQ0 qb0 vss cparasitic c=2f
XPQ1 qb1 vss cparasitic c=2f
XPQ2 qb2 vss cparasitic c=2f
.ends quantizer
