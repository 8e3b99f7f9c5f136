# ota1, ota2: fold reference that rose at ss_hot

The booster reference vfold was first a self-cascode (a long triode NMOS under a diode). Its middle
node follows the overdrive of the strongly inverted bottom device, and at ss_hot it rose from 0.28 V
to 0.36 V. The fold nodes followed it, so with the output at 0.4 V the NMOS cascode kept under 0.1 V
and ota1_gain fell to 46.6 dB at +-0.4 V.

vfold is now 5 uA (2.5 uA in OTA2) through an rppd resistor. With the bias cell the product I R
follows the sink overdrive, and vfold stays between 0.14 V (ss_cold) and 0.24 V (ss at 105 C with
bcs passives). The same scheme sets the drop across the top PMOS sources.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
