* DAC element driver
.subckt dacdrv sel ready p2d p2late hi hib lo lob vdd vss

* Enable on p2d and (ready or p2late)
XMNE1 enb p2d ens vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE2 ens ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNE3 ens p2late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPE1 enb p2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPE2 enb ready enp vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPE3 enp p2late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNE4 en enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPE4 en enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Invert sel
XMNS selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPS selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Gate hi with en, sel and lob
* Each side waits for the other side's final output, which gives break-before-make.
XMNH1 hibx en hs1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNH2 hs1 sel hs2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNH3 hs2 lob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPH1 hibx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPH2 hibx sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPH3 hibx lob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Gate lo with en, selb and hib
XMNL1 lobx en ls1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNL2 ls1 selb ls2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMNL3 ls2 hib vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMPL1 lobx en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPL2 lobx selb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPL3 lobx hib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Drive hi and hib
* 1 / 2 um gives 0.14 ns edges into 20 fF at ss_cold
XMNH4 hi hibx vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPH4 hi hibx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNH5 hib hi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPH5 hib hi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Drive lo and lob
XMNL4 lo lobx vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPL4 lo lobx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNL5 lob lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPL5 lob lo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Wire loads
XCP1 enb vss cparasitic c=3f
XCP2 en vss cparasitic c=4f
XCP3 selb vss cparasitic c=3f
XCP4 hibx vss cparasitic c=3f
XCP5 lobx vss cparasitic c=3f
.ends dacdrv
