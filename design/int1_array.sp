* Integrator 1 capacitor array and switches
.subckt int1_array inp inn refp refn sump sumn x1p x1n p1 p1d p1db p2
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 vdd vss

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

* input sampling on p1d, transmission gates written out so that the cell is a leaf
* L 0.5 um is the lowest mid-rail on-resistance at ss_cold, 16.5 kOhm at 0.6 V for 1/2 um,
* so 3/6 um gives 5.5 kOhm per 333 fF unit
XTP0N inp p1d botp0 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTP0P inp p1db botp0 vdd sg13_lv_pmos w=6u l=0.5u ng=1
XTP1N inp p1d botp1 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTP1P inp p1db botp1 vdd sg13_lv_pmos w=6u l=0.5u ng=1
XTP2N inp p1d botp2 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTP2P inp p1db botp2 vdd sg13_lv_pmos w=6u l=0.5u ng=1
XTN0N inn p1d botn0 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTN0P inn p1db botn0 vdd sg13_lv_pmos w=6u l=0.5u ng=1
XTN1N inn p1d botn1 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTN1P inn p1db botn1 vdd sg13_lv_pmos w=6u l=0.5u ng=1
XTN2N inn p1d botn2 vss sg13_lv_nmos w=3u l=0.5u ng=1
XTN2P inn p1db botn2 vdd sg13_lv_pmos w=6u l=0.5u ng=1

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
.ends int1_array
