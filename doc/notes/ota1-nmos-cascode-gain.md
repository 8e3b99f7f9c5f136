# ota1: plain folded cascode short of gain

The first OTA1 was a plain folded cascode with the NMOS cascodes on a fixed bias. ota1_gain (then
run with an ideal CMFB) gave 46 dB at tt. The NMOS devices of the kit have a gm/gds of only 17 to 24
at the 0.2 to 0.4 V that the fold nodes and cascodes get, and about 40 even at L 2 um, so the fold
side of the output stayed near 0.5 MOhm whatever the sizes, while the PMOS side reached 9 MOhm.

Each NMOS cascode now has a booster, a PMOS pair with an NMOS mirror load that holds its fold node at
vfold. The fold side rises about tenfold and ota1_gain gives 67 dB at tt and 59 dB at ss_hot across
+-0.4 V. The boosters take 10 uA of OTA1's budget. If you shrink them, keep the mirror at L 1 um
(see ota-booster-mirror-ringing).

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
