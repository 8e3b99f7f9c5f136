* Two-stage dynamic comparator with threshold pair
.subckt comparator inp inn thp thn clk q qb valid vdd vss

* preamplifier tail, on when clk is low
* About 90 uA when it fires, so the tail settles near 0.85 V and the pairs stay in saturation
* while the drains integrate up to the latch threshold.
XMT1 tail clk vdd vdd sg13_lv_pmos w=2u l=0.35u ng=2

* input and threshold pairs
* Sized for matching: 2.2 mV um / sqrt(7 x 0.5) = 1.2 mV per device (Pelgrom, kit mismatch model),
* 2.4 mV for the four devices at the input. 3.2 uA/um each, gm/ID about 9 at L 0.5 um (pmos, tt).
XM1 drain_p inp tail vdd sg13_lv_pmos w=7u l=0.5u ng=2
XM2 drain_n inn tail vdd sg13_lv_pmos w=7u l=0.5u ng=2
XM3 drain_p thn tail vdd sg13_lv_pmos w=7u l=0.5u ng=2
XM4 drain_n thp tail vdd sg13_lv_pmos w=7u l=0.5u ng=2

* preamplifier reset
XM9 drain_p clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 drain_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch clock
XM13 clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch inputs
* Threshold 0.33 V at L 0.25 um (nmos, tt), so the preamplifier integrates before the latch moves.
* 3.9 mV um / sqrt(10 x 0.25) = 2.5 mV per device, divided by the preamplifier gain of about 1.7.
XMN1 cross_p drain_p vss vss sg13_lv_nmos w=10u l=0.25u ng=4
XMN2 cross_n drain_n vss vss sg13_lv_nmos w=10u l=0.25u ng=4

* regenerative latch
XM5 out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XM6 out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XM7 out_p out_n cross_p vss sg13_lv_nmos w=2u l=0.2u ng=2
XM8 out_n out_p cross_n vss sg13_lv_nmos w=2u l=0.2u ng=2

* latch reset to vdd
XM11 out_p clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM12 out_n clk_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* invert the latch outputs, set and clear rise on a decision
* Each latch output drives one inverter alone. A gate whose load depends on the held state
* gave the latch a memory larger than 1 mV.
XM15 set out_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM16 set out_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM17 clear out_p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 clear out_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* SR latch, latch_q = NOR(clear, latch_qb)
XM19 latch_q clear vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM20 latch_q latch_qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM21 nor_q clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM22 latch_q latch_qb nor_q vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SR latch, latch_qb = NOR(set, latch_q)
XM23 latch_qb set vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM24 latch_qb latch_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM25 nor_qb set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM26 latch_qb latch_q nor_qb vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output buffers
XM27 q latch_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM28 q latch_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM29 qb latch_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM30 qb latch_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* output copies that settle after q and qb
XM31 q_copy qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM32 q_copy qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM33 qb_copy q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM34 qb_copy q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* hold_set = NAND(set, q, q_copy)
XM35 hold_set set and_s1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM36 and_s1 q and_s2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM37 and_s2 q_copy vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM38 hold_set set vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM39 hold_set q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM40 hold_set q_copy vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* hold_clear = NAND(clear, qb, qb_copy)
XM41 hold_clear clear and_c1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM42 and_c1 qb and_c2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM45 and_c2 qb_copy vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM46 hold_clear clear vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM47 hold_clear qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM48 hold_clear qb_copy vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* valid = NAND(hold_set, hold_clear), rises after both q and qb hold the decision
XM49 valid hold_set and_v vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM50 and_v hold_clear vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM51 valid hold_set vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM52 valid hold_clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* wires
XC1 tail vss cparasitic c=6f
XC2 drain_p vss cparasitic c=4f
XC3 drain_n vss cparasitic c=4f
XC4 out_p vss cparasitic c=7f
XC5 out_n vss cparasitic c=7f
XC6 set vss cparasitic c=6f
XC7 clear vss cparasitic c=6f
XC8 latch_q vss cparasitic c=6f
XC9 latch_qb vss cparasitic c=6f
XC10 q vss cparasitic c=6f
XC11 qb vss cparasitic c=6f
XC12 hold_set vss cparasitic c=4f
XC13 hold_clear vss cparasitic c=4f
XC14 clk vss cparasitic c=7f
XC15 clk_b vss cparasitic c=4f
XC17 cross_p vss cparasitic c=2f
XC18 cross_n vss cparasitic c=2f
XC19 q_copy vss cparasitic c=3f
XC20 qb_copy vss cparasitic c=3f
.ends comparator
