* Integrator 1 with the feedback DAC on its sampling capacitors
.subckt integrator1 inp inn refp refn vcm x1p x1n ibias p1 p1b p1d p1db p2 p2b
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 chop1 chop1b chop2 chop2b vdd vss

* amplifier: the p-side capacitors feed its inverting input, so x1 integrates +(u - v)
Xota sump sumn x1p x1n ibias vcm p1 p1b p2 p2b chop1 chop1b chop2 chop2b vdd vss ota1

* integrating capacitors, 2 pF, bottom plates on the outputs
XCIP sumn x1p cap_cmim w=36.5u l=36.5u
XCIN sump x1n cap_cmim w=36.5u l=36.5u

* sampling capacitors, three 333 fF units a side, top plates common
XCSP0 topp botp0 cap_cmim w=14.85u l=14.85u
XCSP1 topp botp1 cap_cmim w=14.85u l=14.85u
XCSP2 topp botp2 cap_cmim w=14.85u l=14.85u
XCSN0 topn botn0 cap_cmim w=14.85u l=14.85u
XCSN1 topn botn1 cap_cmim w=14.85u l=14.85u
XCSN2 topn botn2 cap_cmim w=14.85u l=14.85u

* top plates to refn on p1: 0.78 V of gate drive at ss_cold, about 0.8 kOhm
XMRP topp p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRN topn p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2

* top plates to the amplifier inputs on p2, wider because they sit inside the loop
XMTP topp p2 sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMTN topn p2 sump vss sg13_lv_nmos w=8u l=0.13u ng=4

* input sampling on p1d: L 0.5 um is the lowest mid-rail on-resistance at ss_cold,
* 16.5 kOhm at 0.6 V for 1/2 um, so 3/6 um gives 5.5 kOhm per 333 fF unit
XTP0 inp botp0 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTP1 inp botp1 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTP2 inp botp2 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN0 inn botn0 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN1 inn botn1 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN2 inn botn2 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u

* DAC element 0
XDP0H botp0 hib0 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP0L botp0 lo0 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN0H botn0 hi0 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN0L botn0 lob0 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2

* DAC element 1
XDP1H botp1 hib1 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP1L botp1 lo1 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN1H botn1 hi1 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN1L botn1 lob1 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2

* DAC element 2
XDP2H botp2 hib2 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP2L botp2 lo2 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN2H botn2 hi2 refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN2L botn2 lob2 refp vdd sg13_lv_pmos w=4u l=0.13u ng=2

* bottom plates (5 %) and wires
XCP1 x1p vss cparasitic c=106f
XCP2 x1n vss cparasitic c=106f
XCP3 botp0 vss cparasitic c=22f
XCP4 botp1 vss cparasitic c=22f
XCP5 botp2 vss cparasitic c=22f
XCP6 botn0 vss cparasitic c=22f
XCP7 botn1 vss cparasitic c=22f
XCP8 botn2 vss cparasitic c=22f
XCP9 topp vss cparasitic c=4f
XCP10 topn vss cparasitic c=4f
XCP11 sump vss cparasitic c=4f
XCP12 sumn vss cparasitic c=4f
XCP13 hib0 vss cparasitic c=3f
XCP14 lo0 vss cparasitic c=3f
XCP15 hi0 vss cparasitic c=3f
XCP16 lob0 vss cparasitic c=3f
XCP17 hib1 vss cparasitic c=3f
XCP18 lo1 vss cparasitic c=3f
XCP19 hi1 vss cparasitic c=3f
XCP20 lob1 vss cparasitic c=3f
XCP21 hib2 vss cparasitic c=3f
XCP22 lo2 vss cparasitic c=3f
XCP23 hi2 vss cparasitic c=3f
XCP24 lob2 vss cparasitic c=3f
.ends integrator1
