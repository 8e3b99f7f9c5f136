# vindsm: dc_tracking missed at vin = 0.18 V with the first chopper timing

With the first chopper-stabilised OTA1 (main commit 28a3853, chopper toggling on the rising edge of
phase 2), the `mod_dc` bench at tt and a DC input of 0.18 V gave a tracking error over the 0.5 %FS
of `dc_tracking`, on the schematic and on the extracted layout alike, so it did not come from the
layout.

| OTA1 netlist, chopper timing | Mean code in volts | Tracking error | Limit |
|---|---|---|---|
| Schematic, no wire loads, toggle at phase 2 rising | 0.18452 V | 0.753 %FS | 0.5 %FS |
| Extracted layout, toggle at phase 2 rising | 0.18308 V | 0.513 %FS | 0.5 %FS |
| Extracted layout, toggle as p2d falls | 0.17942 V | 0.096 %FS | 0.5 %FS |

The cause and its fix came with main commit 7e88eb6, which moved the toggle to the fall of p2d:
each toggle swaps the pair's gate charge between the summing nodes, and at the old instant the
integrator gained a part of x1 at every toggle (`chopper-toggle-timing.md`). Only this one DC
input and corner was run here.

*Source of the figures: `signoff sim signoff/vindsm.toml mod_dc --corner tt --at vin=0.18`, with
and without `--schematic`, on commit c3b9602 (first two rows) and merge commit 5e2fcf7 (last row),
16 + 128 clocks.*
