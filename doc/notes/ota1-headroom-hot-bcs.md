# ota1: output stacks at ss, 105 C, bcs passives

With the bias cell, ss transistors at 105 C, 1.08 V and bcs passives give 13.6 uA on ibias1 instead
of 10 uA. The I R drops that set vfold and the top-source voltage grow with it, and at 0.8 V out only
0.28 V is left for the two top PMOS devices. The first sizing gave 55.7 dB there (ota1_gain with
`--corner ss_cold --at temp=105`), with both top devices under 0.15 V and gm/gds near 15.

The PMOS cascodes were widened from 54 to 81 um (with their bias replica, so the density matches), the
booster pairs from 2 to 4 um and vfold was lowered from 0.23 to 0.2 V at tt. The crossing now gives
57.2 dB, and tt 67 dB.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
