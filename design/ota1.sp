* OTA1 gain-boosted folded cascode with switched-capacitor CMFB
.subckt ota1 inp inn outp outn ibias vcm p1 p1b p2 p2b vdd vss

* pmos current sources at 0.28 uA/um: gm/ID 22 at L 0.5 um, 0.26 uA/um (pmos, tt)
XMD ibias ibias vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4
XMT tail ibias vdd vdd sg13_lv_pmos w=144u l=0.5u ng=16
XMSP topp ibias vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6
XMSN topn ibias vdd vdd sg13_lv_pmos w=54u l=0.5u ng=6

* input pair, bulk on the tail, 20 uA each: gm/ID 19 at L 0.35 um, 0.56 uA/um (pmos, tt)
XM1 foldn inp tail tail sg13_lv_pmos w=36u l=0.35u ng=6
XM2 foldp inn tail tail sg13_lv_pmos w=36u l=0.35u ng=6

* pmos cascodes, 15 uA at 0.19 uA/um: past gm/ID 22 at L 0.35 um, 0.35 uA/um (pmos, tt),
* so that both top devices saturate in the 0.28 V left at 1.08 V and 0.8 V out
XMPCP outp vcasp topp vdd sg13_lv_pmos w=81u l=0.35u ng=9
XMPCN outn vcasp topn vdd sg13_lv_pmos w=81u l=0.35u ng=9

* nmos cascodes, gates driven by the boosters: gm/ID 21 at L 0.35 um, 1.25 uA/um (nmos, tt)
XMNCP outp gatep foldp vss sg13_lv_nmos w=12u l=0.35u ng=2
XMNCN outn gaten foldn vss sg13_lv_nmos w=12u l=0.35u ng=2

* sinks, 35 uA a side, 3/7 of it on the CMFB node: gm/ID 16 at L 1 um, 1.43 uA/um (nmos, tt)
XMFP foldp vsink vss vss sg13_lv_nmos w=14u l=1u ng=4
XMFN foldn vsink vss vss sg13_lv_nmos w=14u l=1u ng=4
XMKP foldp cmfb vss vss sg13_lv_nmos w=10.5u l=1u ng=3
XMKN foldn cmfb vss vss sg13_lv_nmos w=10.5u l=1u ng=3

* cascode boosters, 5 uA each, holding the fold nodes at vfold
* pair gm/ID 13 at L 1 um, 0.63 uA/um (pmos, tt), mirror gm/ID 16 at L 1 um, 1.25 uA/um (nmos, tt)
* Plain cascodes give about 46 dB because the nmos gm/gds is near 20 at 0.3 V.
* The booster mirrors stay at L 1 um because at L 2 um their pole rang with the booster near 170 MHz.
XMBTP boostp ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMBAP gatep foldp boostp vdd sg13_lv_pmos w=4u l=1u ng=1
XMBBP mirp vfold boostp vdd sg13_lv_pmos w=4u l=1u ng=1
XMBDP mirp mirp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBLP gatep mirp vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBTN boostn ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMBAN gaten foldn boostn vdd sg13_lv_pmos w=4u l=1u ng=1
XMBBN mirn vfold boostn vdd sg13_lv_pmos w=4u l=1u ng=1
XMBDN mirn mirn vss vss sg13_lv_nmos w=2u l=1u ng=1
XMBLN gaten mirn vss vss sg13_lv_nmos w=2u l=1u ng=1

* sink replica, also the CMFB reference level
XMB1 vsink ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XMR vsink vsink vss vss sg13_lv_nmos w=3.5u l=1u ng=1

* fold reference, 5 uA in 37 kOhm of rppd (0.2 V at tt)
* I R follows the sink overdrive with the bias current, where a self-cascode reference rose to 0.36 V at ss_hot.
XMB2 vfold ibias vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2
XRF vfold vss vss rppd w=0.5u l=72u

* pmos cascode bias, 5 uA in 20 kOhm of rppd: 0.14 V across the top sources at tt
XMB3 vcasp vsink vss vss sg13_lv_nmos w=3.5u l=1u ng=1
XMPR vcasp vcasp replica vdd sg13_lv_pmos w=27u l=0.35u ng=3
XRP vdd replica vss rppd w=0.5u l=38u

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
