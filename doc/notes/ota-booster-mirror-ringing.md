# ota1, ota2: booster mirror pole near the booster crossover

The first boosters had their NMOS mirrors at L 2 um for gain. The mirror pole then sat near 90 MHz,
next to the booster crossover, and the booster loop rang near 170 MHz. The OTA1 open-loop phase
dropped from -108 to -166 degrees between 105 and 187 MHz, and ota2_loop gave 45 degrees in the
phase 1 network at ss_cold, where OTA2 holds with a feedback factor near 0.95 and crosses over at
180 MHz.

The mirrors and pairs are now at L 1 um, and the booster gain is about 15 at tt. ota2_loop gives
75 degrees or more in phase 1 at every corner with no extra load on x2.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
