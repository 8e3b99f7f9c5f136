* Reference ladder
.subckt ladder refp refn thhi thlo vcm vss

* 66 equal rsil units of about 1.08 kOhm, 72 kOhm in all, 8.3 uA at tt and 12.3 uA at ff_cold
* Equal units keep the taps on exact ratios: thlo and thhi are 5 units either side of vcm,
* 91 mV apart, and vcm is the middle.

* refn to thlo
XR1 refn refn_thlo_1 vss rsil w=1u l=16u b=8
XR2 refn_thlo_1 refn_thlo_2 vss rsil w=1u l=16u b=8
XR3 refn_thlo_2 refn_thlo_3 vss rsil w=1u l=16u b=8
XR4 refn_thlo_3 refn_thlo_4 vss rsil w=1u l=16u b=8
XR5 refn_thlo_4 refn_thlo_5 vss rsil w=1u l=16u b=8
XR6 refn_thlo_5 refn_thlo_6 vss rsil w=1u l=16u b=8
XR7 refn_thlo_6 refn_thlo_7 vss rsil w=1u l=16u b=8
XR8 refn_thlo_7 refn_thlo_8 vss rsil w=1u l=16u b=8
XR9 refn_thlo_8 refn_thlo_9 vss rsil w=1u l=16u b=8
XR10 refn_thlo_9 refn_thlo_10 vss rsil w=1u l=16u b=8
XR11 refn_thlo_10 refn_thlo_11 vss rsil w=1u l=16u b=8
XR12 refn_thlo_11 refn_thlo_12 vss rsil w=1u l=16u b=8
XR13 refn_thlo_12 refn_thlo_13 vss rsil w=1u l=16u b=8
XR14 refn_thlo_13 refn_thlo_14 vss rsil w=1u l=16u b=8
XR15 refn_thlo_14 refn_thlo_15 vss rsil w=1u l=16u b=8
XR16 refn_thlo_15 refn_thlo_16 vss rsil w=1u l=16u b=8
XR17 refn_thlo_16 refn_thlo_17 vss rsil w=1u l=16u b=8
XR18 refn_thlo_17 refn_thlo_18 vss rsil w=1u l=16u b=8
XR19 refn_thlo_18 refn_thlo_19 vss rsil w=1u l=16u b=8
XR20 refn_thlo_19 refn_thlo_20 vss rsil w=1u l=16u b=8
XR21 refn_thlo_20 refn_thlo_21 vss rsil w=1u l=16u b=8
XR22 refn_thlo_21 refn_thlo_22 vss rsil w=1u l=16u b=8
XR23 refn_thlo_22 refn_thlo_23 vss rsil w=1u l=16u b=8
XR24 refn_thlo_23 refn_thlo_24 vss rsil w=1u l=16u b=8
XR25 refn_thlo_24 refn_thlo_25 vss rsil w=1u l=16u b=8
XR26 refn_thlo_25 refn_thlo_26 vss rsil w=1u l=16u b=8
XR27 refn_thlo_26 refn_thlo_27 vss rsil w=1u l=16u b=8
XR28 refn_thlo_27 thlo vss rsil w=1u l=16u b=8

* thlo to vcm
XR29 thlo thlo_vcm_1 vss rsil w=1u l=16u b=8
XR30 thlo_vcm_1 thlo_vcm_2 vss rsil w=1u l=16u b=8
XR31 thlo_vcm_2 thlo_vcm_3 vss rsil w=1u l=16u b=8
XR32 thlo_vcm_3 thlo_vcm_4 vss rsil w=1u l=16u b=8
XR33 thlo_vcm_4 vcm vss rsil w=1u l=16u b=8

* vcm to thhi
XR34 vcm vcm_thhi_1 vss rsil w=1u l=16u b=8
XR35 vcm_thhi_1 vcm_thhi_2 vss rsil w=1u l=16u b=8
XR36 vcm_thhi_2 vcm_thhi_3 vss rsil w=1u l=16u b=8
XR37 vcm_thhi_3 vcm_thhi_4 vss rsil w=1u l=16u b=8
XR38 vcm_thhi_4 thhi vss rsil w=1u l=16u b=8

* thhi to refp
XR39 thhi thhi_refp_1 vss rsil w=1u l=16u b=8
XR40 thhi_refp_1 thhi_refp_2 vss rsil w=1u l=16u b=8
XR41 thhi_refp_2 thhi_refp_3 vss rsil w=1u l=16u b=8
XR42 thhi_refp_3 thhi_refp_4 vss rsil w=1u l=16u b=8
XR43 thhi_refp_4 thhi_refp_5 vss rsil w=1u l=16u b=8
XR44 thhi_refp_5 thhi_refp_6 vss rsil w=1u l=16u b=8
XR45 thhi_refp_6 thhi_refp_7 vss rsil w=1u l=16u b=8
XR46 thhi_refp_7 thhi_refp_8 vss rsil w=1u l=16u b=8
XR47 thhi_refp_8 thhi_refp_9 vss rsil w=1u l=16u b=8
XR48 thhi_refp_9 thhi_refp_10 vss rsil w=1u l=16u b=8
XR49 thhi_refp_10 thhi_refp_11 vss rsil w=1u l=16u b=8
XR50 thhi_refp_11 thhi_refp_12 vss rsil w=1u l=16u b=8
XR51 thhi_refp_12 thhi_refp_13 vss rsil w=1u l=16u b=8
XR52 thhi_refp_13 thhi_refp_14 vss rsil w=1u l=16u b=8
XR53 thhi_refp_14 thhi_refp_15 vss rsil w=1u l=16u b=8
XR54 thhi_refp_15 thhi_refp_16 vss rsil w=1u l=16u b=8
XR55 thhi_refp_16 thhi_refp_17 vss rsil w=1u l=16u b=8
XR56 thhi_refp_17 thhi_refp_18 vss rsil w=1u l=16u b=8
XR57 thhi_refp_18 thhi_refp_19 vss rsil w=1u l=16u b=8
XR58 thhi_refp_19 thhi_refp_20 vss rsil w=1u l=16u b=8
XR59 thhi_refp_20 thhi_refp_21 vss rsil w=1u l=16u b=8
XR60 thhi_refp_21 thhi_refp_22 vss rsil w=1u l=16u b=8
XR61 thhi_refp_22 thhi_refp_23 vss rsil w=1u l=16u b=8
XR62 thhi_refp_23 thhi_refp_24 vss rsil w=1u l=16u b=8
XR63 thhi_refp_24 thhi_refp_25 vss rsil w=1u l=16u b=8
XR64 thhi_refp_25 thhi_refp_26 vss rsil w=1u l=16u b=8
XR65 thhi_refp_26 thhi_refp_27 vss rsil w=1u l=16u b=8
XR66 thhi_refp_27 refp vss rsil w=1u l=16u b=8

* tap decoupling
* The replica charge moves a 2 pF threshold tap by about 7 mV as phase 1 starts, and it recovers
* with 35 ns well before the decision. vcm gets 4 pF because the adder bottoms and both OTA CMFB
* networks return their charge to it.
XC1 thlo vss cap_cmim w=36u l=36u
XC2 thhi vss cap_cmim w=36u l=36u
XC3 vcm vss cap_cmim w=52u l=52u

* wires
XC4 thlo vss cparasitic c=5f
XC5 thhi vss cparasitic c=5f
XC6 vcm vss cparasitic c=5f
.ends ladder
