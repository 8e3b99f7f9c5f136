* Two-phase clock buffers
.subckt clockgen phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db p2late clkc vdd vss

* Phase 1 input buffer
XMN1IA n1b phi1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP1IA n1b phi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN1IB n1 n1b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP1IB n1 n1b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2

* Drive p1 and p1b
XMN1X1 x1 n1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP1X1 x1 n1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
* 4.5 / 9 um gives 0.30 ns edges into 0.3 pF at ss_cold
XMN1X2 p1 x1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMP1X2 p1 x1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5
XMN1Y1 y1 n1b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP1Y1 y1 n1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMN1Y2 p1b y1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMP1Y2 p1b y1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5

* Delay p1d by RC
XMN1D1 r1 n1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1D1 r1 n1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* 11 kohm rppd on 60 fF cmim, RC 0.7 ns
XR1 r1 c1 vss rppd w=0.5u l=21u b=0
XC1 c1 vss cap_cmim w=6.3u l=6.3u
XMN1S1 s1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1S1 s1 c1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* Drive p1d and p1db
* Pass gate matches the extra inverter of the p1d path
XMN1G t1g vdd s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1G t1g vss s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN1T1 t1 t1g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1T1 t1 t1g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* 7 / 14 um gives 0.33 ns edges into 0.5 pF at ss_cold
XMN1T2 p1db t1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4
XMP1T2 p1db t1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
XMN1U1 u1 s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1U1 u1 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN1U2 v1 u1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1U2 v1 u1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN1U3 p1d v1 vss vss sg13_lv_nmos w=7u l=0.13u ng=4
XMP1U3 p1d v1 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* Drive clkc, rising after p1d and falling with the undelayed phase
* The comparators must reset only once p1d drives the adder's bottom plates. A reset with the
* whole adder floating pulled its top plates to -0.4 V.
XMN1Z1A z1 p1d zs vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMN1Z1B zs n1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP1Z1A z1 p1d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMP1Z1B z1 n1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN1Z2 clkc z1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMP1Z2 clkc z1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3

* Phase 2 input buffer
XMN2IA n2b phi2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP2IA n2b phi2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN2IB n2 n2b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP2IB n2 n2b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2

* Drive p2 and p2b
XMN2X1 x2 n2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP2X1 x2 n2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XMN2X2 p2 x2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMP2X2 p2 x2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5
XMN2Y1 y2 n2b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP2Y1 y2 n2b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMN2Y2 p2b y2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMP2Y2 p2b y2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5

* Delay p2d by RC
XMN2D1 r2 n2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2D1 r2 n2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XR2 r2 c2 vss rppd w=0.5u l=21u b=0
XC2 c2 vss cap_cmim w=6.3u l=6.3u
XMN2S1 s2 c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2S1 s2 c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* Drive p2d and p2db
* Pass gate matches the extra inverter of the p2d path
XMN2G t2g vdd s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2G t2g vss s2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN2T1 t2 t2g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2T1 t2 t2g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2T2 p2db t2 vss vss sg13_lv_nmos w=7u l=0.13u ng=4
XMP2T2 p2db t2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
XMN2U1 u2 s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2U1 u2 s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN2U2 v2 u2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2U2 v2 u2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMN2U3 p2d v2 vss vss sg13_lv_nmos w=7u l=0.13u ng=4
XMP2U3 p2d v2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7

* Delay phase 2 by about 10 ns for p2late
XMN2L1 rl n2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP2L1 rl n2b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* 87 kohm rppd on 140 fF cmim, RC 13 ns
XR3 rl cl vss rppd w=0.5u l=21u b=7
XC3 cl vss cap_cmim w=9.7u l=9.7u
* Long channel keeps the crowbar current small on the slow RC edge
XMN2L2 dlb cl vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMP2L2 dlb cl vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMN2L3 dl dlb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2L3 dl dlb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* Gate p2late with phase 2
XMN2L4A nl n2 nls vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN2L4B nls dl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2L4A nl n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMP2L4B nl dl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN2L5 p2late nl vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP2L5 p2late nl vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* Wire loads
XCP1 c1 vss cparasitic c=4f
XCP2 c2 vss cparasitic c=4f
XCP3 cl vss cparasitic c=4f
XCP4 dl vss cparasitic c=3f
XCP5 dlb vss cparasitic c=3f
XCP6 n1 vss cparasitic c=4f
XCP7 n1b vss cparasitic c=5f
XCP8 n2 vss cparasitic c=4f
XCP9 n2b vss cparasitic c=6f
XCP10 nl vss cparasitic c=3f
XCP11 s1 vss cparasitic c=3f
XCP12 s2 vss cparasitic c=3f
XCP13 t1 vss cparasitic c=3f
XCP14 t1g vss cparasitic c=3f
XCP15 t2 vss cparasitic c=3f
XCP16 t2g vss cparasitic c=3f
XCP17 u1 vss cparasitic c=3f
XCP18 u2 vss cparasitic c=3f
XCP19 v1 vss cparasitic c=3f
XCP20 v2 vss cparasitic c=3f
XCP21 x1 vss cparasitic c=3f
XCP22 x2 vss cparasitic c=3f
XCP23 y1 vss cparasitic c=3f
XCP24 y2 vss cparasitic c=3f
XCP25 z1 vss cparasitic c=3f
XCP26 r1 vss cparasitic c=2f
XCP27 r2 vss cparasitic c=2f
XCP28 rl vss cparasitic c=2f
XCP29 nls vss cparasitic c=2f
XCP30 zs vss cparasitic c=2f
.ends clockgen
