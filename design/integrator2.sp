* Integrator 2
.subckt integrator2 x1p x1n refn vcm x2p x2n ibias p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* amplifier: the p-side capacitor feeds its inverting input, so x2 integrates +x1
Xota sump sumn x2p x2n ibias vcm p1 p1b p2 p2b vdd vss ota2

* integrating capacitors, 2 pF, bottom plates on the outputs
XCIP sumn x2p cap_cmim w=36.5u l=36.5u
XCIN sump x2n cap_cmim w=36.5u l=36.5u

* sampling capacitors, 1 pF
XCSP topp botp cap_cmim w=25.8u l=25.8u
XCSN topn botn cap_cmim w=25.8u l=25.8u

* top plates to refn on p1 and to the amplifier inputs on p2
XMRP topp p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRN topn p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTP topp p2 sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMTN topn p2 sump vss sg13_lv_nmos w=8u l=0.13u ng=4

* x1 sampling on p1d: L 0.5 um, 8/16 um gives 2 kOhm at 0.6 V (ss_cold)
XTP x1p botp p1d p1db vdd vss tgate wn=8u wp=16u l=0.5u
XTN x1n botn p1d p1db vdd vss tgate wn=8u wp=16u l=0.5u

* bottom plates joined on p2d, so only the difference of the samples moves charge
XTJ botp botn p2d p2db vdd vss tgate wn=4u wp=8u l=0.5u

* bottom plates (5 %) and wires
XCP1 x2p vss cparasitic c=105f
XCP2 x2n vss cparasitic c=105f
XCP3 botp vss cparasitic c=54f
XCP4 botn vss cparasitic c=54f
XCP5 topp vss cparasitic c=4f
XCP6 topn vss cparasitic c=4f
XCP7 sump vss cparasitic c=4f
XCP8 sumn vss cparasitic c=4f
.ends integrator2
