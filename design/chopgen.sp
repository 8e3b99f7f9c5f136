* Chopper clock divider for OTA1
.subckt chopgen clock clockb chop1 chop1b chop2 chop2b vdd vss

* master latch, open while the clock is low
XMM1N master clockb state vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMM1P master clock state vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMM2N masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMM2P masterb master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMM3N masterk masterb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XMM3P masterk masterb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XMM4N master clock masterk vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMM4P master clockb masterk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave latch, open while the clock is high, so the state toggles on its rising edge
XMS1N slave clock masterb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1P slave clockb masterb vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS2N slaveb slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2P slaveb slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMS3N slavek slaveb vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XMS3P slavek slaveb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XMS4N slave clockb slavek vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS4P slave clock slavek vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* feed the state back to the master
XMF1N state slaveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1P state slaveb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* non-overlapping phases, each held off until the other has fallen
* Each NOR waits for the other phase's driven output, so the gap is a NOR and two inverters.
XMA1N ena slaveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2N ena chop2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA1P ena slaveb na vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMA2P na chop2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB1N enb slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2N enb chop1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P enb slave nb vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB2P nb chop1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* drive chop1 and chop1b
XMD1N chop1b ena vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD1P chop1b ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMD2N chop1 chop1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMD2P chop1 chop1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* drive chop2 and chop2b
XME1N chop2b enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XME1P chop2b enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XME2N chop2 chop2b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XME2P chop2 chop2b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* wire loads
XCP1 chop1 vss cparasitic c=15f
XCP2 chop1b vss cparasitic c=10f
XCP3 chop2 vss cparasitic c=15f
XCP4 chop2b vss cparasitic c=10f
XCP5 state vss cparasitic c=2f
XCP6 slave vss cparasitic c=3f
XCP7 slaveb vss cparasitic c=3f
XCP8 master vss cparasitic c=2f
XCP9 masterb vss cparasitic c=3f
XCP10 ena vss cparasitic c=2f
XCP11 enb vss cparasitic c=2f
.ends chopgen
