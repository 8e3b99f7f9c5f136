# int1_offset: mismatch samples started at the rail

The first `int1_offset` deck started integrator 1 from `.ic` on its summing nodes. In a mismatch
sample the operating point then ran the OTA open loop with a few millivolts of offset, so x1 sat at
about ±0.75 V in 26 of 30 samples before the first clock, and the integrator stayed there. The
bench read a 3 sigma of 1.5 %FS that had nothing to do with the running offset.

## Fix

Each integrator is closed at DC through 10 GOhm from its outputs, 0.3 V down, as in the noise
bench. The path moves x1 by under 0.02 mV over the 16 measured clocks, and every sample now starts
near zero.

*Source: the schematic, `signoff sim signoff/vindsm.toml int1_offset --corner tt` (30 samples), in
a work folder on 2026-12-23 during the design.*
