* Integrator 1 with the feedback DAC on its sampling capacitors
.subckt integrator1 inp inn refp refn vcm x1p x1n ibias p1 p1b p1d p1db p2 p2b
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 chop1 chop1b chop2 chop2b vdd vss

* amplifier: the p-side capacitors feed its inverting input, so x1 integrates +(u - v)
Xota sump sumn x1p x1n ibias vcm p1 p1b p2 p2b chop1 chop1b chop2 chop2b vdd vss ota1

* capacitor array and its switches, drawn (layout/int1_array.py)
Xarray inp inn refp refn sump sumn x1p x1n p1 p1d p1db p2
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 vdd vss int1_array

* Wiring between OTA1 and the array and from the DAC drivers, outside both drawn cells. The plates'
* own loads come from the array's extraction.
XCP1 x1p vss cparasitic c=6f
XCP2 x1n vss cparasitic c=6f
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
