# Integrator 1 array: plate straps side by side

## Failure

The first drawing of `layout/int1_array.py` (not committed) brought the eight plate nets of the
array into the channel between the two rows of units on Metal2 straps 0.6 um apart, each running
from its unit to the side of its half, up to 75 um. Magic found 7.6 fF from topp to topn and
10.9 fF from botp2 to topp (1.4 and 2.0 fF for the other two p units), so unit 2 of each side was
about 3% larger than units 0 and 1. LVS and DRC were clean. The DAC patterns of `int1_transfer`
give the elements different duty at each level, so the mismatch read as a gain error: at tt the
error was -1.54 mV at +0.4 V and +1.90 mV at -0.4 V, against -0.12 mV and -0.06 mV after the fix
(`signoff sim signoff/int1_array.toml int1_transfer --corner tt --at vin=...`, extracted).

## Fix

A vss strap now runs between every two plate straps, tied to the dummy ring at both ends of the
channel, and the channel is 11 um high instead of 7 um. Each unit's extra capacitance from its
own bottom plate to its top plate is now 1.24 to 1.88 fF, and a bottom plate couples at most
0.16 fF to the other side's top plate.
