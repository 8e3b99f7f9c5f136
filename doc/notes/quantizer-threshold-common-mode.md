# Quantizer thresholds depend on the common mode of the two pairs

## Seen

With the threshold pairs on ladder taps near refn (0.300, 0.341 and 0.382 V), the outer thresholds
of the quantizer came out at +-0.325 V (ff_cold), +-0.365 V (tt) and +-0.38 V (ss_cold) instead of
+-0.4 V. With ideal input sources, a comparator with thp - thn = -82 mV tripped at -46, -66 and
-82 mV for an input common mode of 0.23, 0.30 and 0.341 V.

## Cause

The comparator subtracts the two pairs' currents, so the threshold is scaled by the ratio of their
transconductances. The top plates are reset to refn but drop by 70 to 180 mV when the comparators
reset in phase 1, and the kickback at the decision raises them again by about 100 mV within
0.3 ns, while ladder taps decoupled by 2 pF hardly move. The pairs therefore work at common modes
70 to 140 mV apart, and in moderate inversion their gm ratio changes by several percent per 10 mV.
The kickback also turns into a differential error wherever the p and n sides have unequal
impedances: a 20% stronger switch on one threshold node gave 4 mV of offset.

## Fix

Each threshold input now sits on a replica of a third of the adder: 143 fF reset to refn with the
top plates, its bottom switched from vcm to a ladder tap through the same transmission gate as an
adder branch. The ladder taps moved to vcm +-45.5 mV. Both pairs then see the same reset step and
kickback at every corner, and the threshold is set by a capacitor ratio (4.4 x 91 mV). quant_levels
gives +-0.3825 V (ss_cold) to +-0.4125 V (tt).

The thresholds still depend on how stiff the adder's sources are. With bare 1 kOhm sources on inp,
x1 and x2 they spread from +-0.389 V to +-0.444 V, and with 1 pF on each node, as the integrator
capacitors provide in the modulator, from +-0.3825 V to +-0.4125 V.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
