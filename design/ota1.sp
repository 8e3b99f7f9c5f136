* OTA1 chopper-stabilised folded cascode with switched-capacitor CMFB
.subckt ota1 inp inn outp outn ibias vcm p1 p1b p2 p2b chop1 chop1b chop2 chop2b vdd vss

* Chopping at fs/2 moves the flicker noise and offset of the pair, the sinks, the top sources and
* the boosters to fs/2, out of band. The first cut without it had 1.1e-9 V2 of flicker in band and
* 1.6 mV of offset sigma. The chopper toggles as p2d falls, in the gap after phase 2 where no
* sample of x1 is taken, and holds through phase 1 and phase 2, so every sample of x1 sees one
* chopper state. Each toggle swaps the pair's gate charge between the summing nodes, so it must
* come while they are quiet: at p1d falling the x1 sampling switches had just kicked x1, and the
* integrator gained 1% of x1 at every toggle.
* Correlated double sampling was not used because it folds the white noise a second time, and the
* white floor is most of this OTA's budget.

* pmos current sources at 0.28 uA/um: gm/ID 22 at L 0.5 um, 0.26 uA/um (pmos, tt)
* 70 uA of tail and 15 uA a side on top, so the tops stay a quarter of the pair in white noise
XMD ibias ibias vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4
XMT tail ibias vdd vdd sg13_lv_pmos w=252u l=0.5u ng=28
XMSA topa ibias vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6
XMSB topb ibias vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6

* input chopper, straight on chop1 and crossed on chop2
* Break before make: a make-before-break chopper would short the summing nodes and move charge.
* 14/0.13 um is about 0.15 kOhm at 0.3 V with 0.78 V of drive at ss_cold. At 6 um their white
* noise was 60% of the pair's at ss_hot.
XCI1 inp chop1 gatea vss sg13_lv_nmos w=14u l=0.13u ng=2
XCI2 inn chop1 gateb vss sg13_lv_nmos w=14u l=0.13u ng=2
XCI3 inp chop2 gateb vss sg13_lv_nmos w=14u l=0.13u ng=2
XCI4 inn chop2 gatea vss sg13_lv_nmos w=14u l=0.13u ng=2

* input pair, bulk on the tail, 35 uA each: gm/ID 19 at L 0.35 um, 0.56 uA/um (pmos, tt)
* Pair gm well above the sinks' and the sources' keeps the white floor low (0.67 mS at tt).
XM1 folda gatea tail tail sg13_lv_pmos w=60u l=0.35u ng=10
XM2 foldb gateb tail tail sg13_lv_pmos w=60u l=0.35u ng=10

* sinks, 50 uA a side, 5/6 of it on the CMFB node: gm/ID 12 at L 2 um, 1.74 uA/um (nmos, tt)
* At gm/ID 8 they fell into triode at ss, 105 C with bcs passives (Vdsat 0.33 V against 0.26 V),
* and the gain fell to 53 dB. Most of the current on the CMFB node holds the output common mode
* within 10 mV over temperature.
XMFA folda vsink vss vss sg13_lv_nmos w=4.5u l=2u ng=2
XMFB foldb vsink vss vss sg13_lv_nmos w=4.5u l=2u ng=2
XMKA folda cmfb vss vss sg13_lv_nmos w=24u l=2u ng=8
XMKB foldb cmfb vss vss sg13_lv_nmos w=24u l=2u ng=8

* fold chopper into the nmos cascode sources, on the low-impedance side of the fold
* 4/0.13 um drops about 10 mV at the 15 uA branch current
XCF1 folda chop1 sourcen vss sg13_lv_nmos w=4u l=0.13u ng=2
XCF2 foldb chop1 sourcep vss sg13_lv_nmos w=4u l=0.13u ng=2
XCF3 folda chop2 sourcep vss sg13_lv_nmos w=4u l=0.13u ng=2
XCF4 foldb chop2 sourcen vss sg13_lv_nmos w=4u l=0.13u ng=2

* top chopper into the pmos cascode sources
XCT1 topa chop1b sourcetp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCT2 topb chop1b sourcetn vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCT3 topa chop2b sourcetn vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCT4 topb chop2b sourcetp vdd sg13_lv_pmos w=4u l=0.13u ng=2

* pmos cascodes, 15 uA at 0.19 uA/um: past gm/ID 22 at L 0.35 um, 0.35 uA/um (pmos, tt),
* so that both top devices saturate in the 0.28 V left at 1.08 V and 0.8 V out
XMPCP outp vcasp sourcetp vdd sg13_lv_pmos w=81u l=0.35u ng=9
XMPCN outn vcasp sourcetn vdd sg13_lv_pmos w=81u l=0.35u ng=9

* nmos cascodes, gates driven by the boosters: gm/ID 21 at L 0.35 um, 1.25 uA/um (nmos, tt)
XMNCP outp gatep sourcep vss sg13_lv_nmos w=12u l=0.35u ng=2
XMNCN outn gaten sourcen vss sg13_lv_nmos w=12u l=0.35u ng=2

* cascode boosters, 5 uA each, holding each fold node at vfold
* pair gm/ID 13 at L 1 um, 0.63 uA/um (pmos, tt), mirror gm/ID 16 at L 1 um, 1.25 uA/um (nmos, tt)
* Plain cascodes give about 46 dB because the nmos gm/gds is near 20 at 0.3 V.
* The booster mirrors stay at L 1 um because at L 2 um their pole rang with the booster near 170 MHz.
* Each booster senses its own fold node, before the chopper, and its output is chopped onto the
* cascode gate that the fold node feeds. Outside the choppers their flicker gave 1.6e-10 V2 in band
* at ss_hot through the fold nodes' conductance.
XMBTA boosta ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMBAA drivea folda boosta vdd sg13_lv_pmos w=4u l=1u ng=1
XMBBA mira vfold boosta vdd sg13_lv_pmos w=4u l=1u ng=1
XMBDA mira mira vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBLA drivea mira vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBTB boostb ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMBAB driveb foldb boostb vdd sg13_lv_pmos w=4u l=1u ng=1
XMBBB mirb vfold boostb vdd sg13_lv_pmos w=4u l=1u ng=1
XMBDB mirb mirb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBLB driveb mirb vss vss sg13_lv_nmos w=2u l=1u ng=1

* booster chopper onto the cascode gates, transmission gates because the gates sit near 0.7 V
XCB1N drivea chop1 gaten vss sg13_lv_nmos w=1u l=0.13u ng=1
XCB1P drivea chop1b gaten vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB2N driveb chop1 gatep vss sg13_lv_nmos w=1u l=0.13u ng=1
XCB2P driveb chop1b gatep vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB3N drivea chop2 gatep vss sg13_lv_nmos w=1u l=0.13u ng=1
XCB3P drivea chop2b gatep vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCB4N driveb chop2 gaten vss sg13_lv_nmos w=1u l=0.13u ng=1
XCB4P driveb chop2b gaten vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sink replica at 5 uA, also the CMFB reference level
XMB1 vsink ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMR vsink vsink vss vss sg13_lv_nmos w=3u l=2u ng=1

* fold reference, 5 uA in 44 kOhm of rppd (0.22 V at tt)
* I R follows the sink overdrive with the bias current, where a self-cascode reference rose to 0.36 V at ss_hot.
XMB2 vfold ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XRF vfold vss vss rppd w=0.5u l=85u

* pmos cascode bias, 5 uA in 29 kOhm of rppd: about 0.18 V across the top sources at tt
* At 20 kOhm the tops sat at 0.13 V, under their 0.15 V Vdsat, at ss, 105 C with bcs passives.
XMB3 vcasp vsink vss vss sg13_lv_nmos w=3u l=2u ng=1
XMPR vcasp vcasp replica vdd sg13_lv_pmos w=27u l=0.35u ng=3
XRP vdd replica vss rppd w=0.5u l=56u

* output load, 0.75 pF a side, sets the closed-loop bandwidth that the white noise is sampled
* over: 1 pF slewed past 70 ns at ss_cold, 0.5 pF gave 1.2e-10 V2 at ss_hot
XCLP outp vss cap_cmim w=22.3u l=22.3u
XCLN outn vss cap_cmim w=22.3u l=22.3u

* CMFB sense capacitors, 100 fF
XCCP cmfb outp cap_cmim w=8.1u l=8.1u
XCCN cmfb outn cap_cmim w=8.1u l=8.1u

* CMFB switched capacitors, 50 fF, charged to vcm - vsink on p2 and shared on p1
XCSP sensep sharep cap_cmim w=5.7u l=5.7u
XCSN sensen sharen cap_cmim w=5.7u l=5.7u

* switches to vcm and vsink on p2
XS1N sharep p2 vcm vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS1P sharep p2b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS2N sharen p2 vcm vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS2P sharen p2b vcm vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS3N sensep p2 vsink vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS3P sensep p2b vsink vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS4N sensen p2 vsink vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS4P sensen p2b vsink vdd sg13_lv_pmos w=1u l=0.2u ng=1

* switches to the outputs and the CMFB node on p1
XS5N sharep p1 outp vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS5P sharep p1b outp vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS6N sharen p1 outn vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS6P sharen p1b outn vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS7N sensep p1 cmfb vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS7P sensep p1b cmfb vdd sg13_lv_pmos w=1u l=0.2u ng=1
XS8N sensen p1 cmfb vss sg13_lv_nmos w=0.5u l=0.2u ng=1
XS8P sensen p1b cmfb vdd sg13_lv_pmos w=1u l=0.2u ng=1

.ends ota1
