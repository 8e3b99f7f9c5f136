* Beta-multiplier bias
.subckt bias ibias1 ibias2 vdd vss

* PMOS mirror
* gm/ID 11 at L 2 um, 0.56 uA/um (pmos, tt)
XMP1 vn vp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XMP2 vp vp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* NMOS pair 1 : 4 on rsil
* gm/ID about 15 at 0.45 uA/um and L 4 um, half the 0.93 uA/um of L 2 um (nmos, tt), 4.5 uA a branch
* L 4 um rather than 2 um lowers the supply dependence of the 1 : 4 ratio
XMN1 vn vn vss vss sg13_lv_nmos w=10u l=4u ng=4
XMN2 vp vn vr vss sg13_lv_nmos w=40u l=4u ng=16

* Degeneration, 15.3 kohm in ten rsil segments, 74 mV at tt
* The pair sits near weak inversion, so its current rises with absolute temperature. On rppd it
* fell to 6.2 uA of ibias1 at ss, 1.08 V, -40 C with wcs passives, and OTA1 slewed past 70 ns.
* The +3100 ppm/K of rsil cancels most of that rise.
XR1A vr r1 vss rsil w=0.5u l=112u b=0
XR1B r1 r2 vss rsil w=0.5u l=112u b=0
XR1C r2 r3 vss rsil w=0.5u l=112u b=0
XR1D r3 r4 vss rsil w=0.5u l=112u b=0
XR1E r4 r5 vss rsil w=0.5u l=112u b=0
XR1F r5 r6 vss rsil w=0.5u l=112u b=0
XR1G r6 r7 vss rsil w=0.5u l=112u b=0
XR1H r7 r8 vss rsil w=0.5u l=112u b=0
XR1I r8 r9 vss rsil w=0.5u l=112u b=0
XR1J r9 vss vss rsil w=0.5u l=112u b=0

* Filter the mirror gate (0.49 pF)
XC1 vn vss cap_cmim w=18u l=18u

* Sink outputs
* Trimmed below 2 : 1 because the outputs sit about 0.25 V higher than the diode
XMO1 ibias1 vn vss vss sg13_lv_nmos w=19.6u l=4u ng=8
XMO2 ibias2 vn vss vss sg13_lv_nmos w=9.8u l=4u ng=4

* Start-up
* The pull-up gate is on vn, so it fades to 25 to 200 nA once the core is live
XMS1 x vn vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1
XMS2 x vn vss vss sg13_lv_nmos w=4u l=4u ng=2
XMS3 vp x vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* Wire loads
XCP1 vn vss cparasitic c=7f
XCP2 vp vss cparasitic c=5f
XCP3 vr vss cparasitic c=3f
XCP4 x vss cparasitic c=3f
.ends bias
