* CMOS transmission gate
* Defaults suit the mid-rail switches (0.45 to 0.75 V). L 0.5 um gives the lowest peak in the
* ss_cold on-resistance table. With 2 um / 4 um the on-resistance peaks at 7.8 kohm near 0.62 V
* at ss_cold, 5.8 kohm at ss_hot and 3.3 kohm at tt over that range.
.subckt tgate a b on off vdd vss wn=2u wp=4u l=0.5u
XMN a on b vss sg13_lv_nmos w={wn} l={l} ng=1
XMP a off b vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends tgate
