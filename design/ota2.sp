* OTA2 gain-boosted folded cascode with switched-capacitor CMFB
.subckt ota2 inp inn outp outn ibias vcm p1 p1b p2 p2b vdd vss

* pmos current sources at 0.28 uA/um: gm/ID 22 at L 0.5 um, 0.26 uA/um (pmos, tt)
XMD ibias ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMT tail ibias vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8
XMSP topp ibias vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3
XMSN topn ibias vdd vdd sg13_lv_pmos w=27u l=0.5u ng=3

* input pair, bulk on the tail, 10 uA each: gm/ID 19 at L 0.35 um, 0.56 uA/um (pmos, tt)
XM1 foldn inp tail tail sg13_lv_pmos w=18u l=0.35u ng=3
XM2 foldp inn tail tail sg13_lv_pmos w=18u l=0.35u ng=3

* pmos cascodes, 7.5 uA at 0.19 uA/um: past gm/ID 22 at L 0.35 um, 0.35 uA/um (pmos, tt),
* so that both top devices saturate in the 0.28 V left at 1.08 V and 0.8 V out
XMPCP outp vcasp topp vdd sg13_lv_pmos w=40.5u l=0.35u ng=9
XMPCN outn vcasp topn vdd sg13_lv_pmos w=40.5u l=0.35u ng=9

* nmos cascodes, gates driven by the boosters: gm/ID 21 at L 0.35 um, 1.25 uA/um (nmos, tt)
XMNCP outp gatep foldp vss sg13_lv_nmos w=6u l=0.35u ng=1
XMNCN outn gaten foldn vss sg13_lv_nmos w=6u l=0.35u ng=1

* sinks, 17.5 uA a side, 3/7 of it on the CMFB node: gm/ID 16 at L 1 um, 1.43 uA/um (nmos, tt)
XMFP foldp vsink vss vss sg13_lv_nmos w=7u l=1u ng=4
XMFN foldn vsink vss vss sg13_lv_nmos w=7u l=1u ng=4
XMKP foldp cmfb vss vss sg13_lv_nmos w=5.25u l=1u ng=3
XMKN foldn cmfb vss vss sg13_lv_nmos w=5.25u l=1u ng=3

* cascode boosters, 2.5 uA each, holding the fold nodes at vfold
* pair gm/ID 13 at L 1 um, 0.63 uA/um (pmos, tt), mirror gm/ID 16 at L 1 um, 1.25 uA/um (nmos, tt)
* The booster mirrors stay at L 1 um because at L 2 um their pole rang with the booster near 170 MHz.
XMBTP boostp ibias vdd vdd sg13_lv_pmos w=9u l=0.5u ng=1
XMBAP gatep foldp boostp vdd sg13_lv_pmos w=2u l=1u ng=1
XMBBP mirp vfold boostp vdd sg13_lv_pmos w=2u l=1u ng=1
XMBDP mirp mirp vss vss sg13_lv_nmos w=1u l=1u ng=1
XMBLP gatep mirp vss vss sg13_lv_nmos w=1u l=1u ng=1
XMBTN boostn ibias vdd vdd sg13_lv_pmos w=9u l=0.5u ng=1
XMBAN gaten foldn boostn vdd sg13_lv_pmos w=2u l=1u ng=1
XMBBN mirn vfold boostn vdd sg13_lv_pmos w=2u l=1u ng=1
XMBDN mirn mirn vss vss sg13_lv_nmos w=1u l=1u ng=1
XMBLN gaten mirn vss vss sg13_lv_nmos w=1u l=1u ng=1

* sink replica, also the CMFB reference level
XMB1 vsink ibias vdd vdd sg13_lv_pmos w=9u l=0.5u ng=1
XMR vsink vsink vss vss sg13_lv_nmos w=1.75u l=1u ng=1

* fold reference, 2.5 uA in 74 kOhm of rppd (0.2 V at tt)
* I R follows the sink overdrive with the bias current, where a self-cascode reference rose to 0.36 V at ss_hot.
XMB2 vfold ibias vdd vdd sg13_lv_pmos w=9u l=0.5u ng=1
XRF vfold vss vss rppd w=0.5u l=144u

* pmos cascode bias, 2.5 uA in 39 kOhm of rppd: 0.14 V across the top sources at tt
XMB3 vcasp vsink vss vss sg13_lv_nmos w=1.75u l=1u ng=1
XMPR vcasp vcasp replica vdd sg13_lv_pmos w=13.5u l=0.35u ng=3
XRP vdd replica vss rppd w=0.5u l=76u

* CMFB sense capacitors, 50 fF
XCCP cmfb outp cap_cmim w=5.7u l=5.7u
XCCN cmfb outn cap_cmim w=5.7u l=5.7u

* CMFB switched capacitors, 25 fF, charged to vcm - vsink on p2 and shared on p1
XCSP sensep sharep cap_cmim w=4u l=4u
XCSN sensen sharen cap_cmim w=4u l=4u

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

* bottom plates (5 %) and wires
XCP1 outp vss cparasitic c=8.5f
XCP2 outn vss cparasitic c=8.5f
XCP3 sharep vss cparasitic c=5.5f
XCP4 sharen vss cparasitic c=5.5f
XCP5 sensep vss cparasitic c=4f
XCP6 sensen vss cparasitic c=4f
XCP7 cmfb vss cparasitic c=6f
XCP8 tail vss cparasitic c=5f
XCP9 foldp vss cparasitic c=7f
XCP10 foldn vss cparasitic c=7f
XCP11 topp vss cparasitic c=4f
XCP12 topn vss cparasitic c=4f
XCP13 gatep vss cparasitic c=5f
XCP14 gaten vss cparasitic c=5f
XCP15 ibias vss cparasitic c=12f
XCP16 vsink vss cparasitic c=8f
XCP17 vfold vss cparasitic c=6f
XCP18 vcasp vss cparasitic c=6f
XCP19 replica vss cparasitic c=4f
XCP20 boostp vss cparasitic c=5f
XCP21 boostn vss cparasitic c=5f
XCP22 mirp vss cparasitic c=5f
XCP23 mirn vss cparasitic c=5f
XCP24 inp vss cparasitic c=3f
XCP25 inn vss cparasitic c=3f
.ends ota2
