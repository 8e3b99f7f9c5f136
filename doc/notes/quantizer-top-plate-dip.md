# Quantizer top plates dipped below ground at the start of phase 1

## Seen

In a quant_levels run at tt the adder top plates fell from 0.31 V to -0.40 V about 1.1 ns after
phase 1 rose and came back to 0.10 V within 1 ns. The threshold replica tops fell to -0.38 V in the
same way. During the dip the adder's bottom plates, which float between p2d falling and p1d rising,
were pulled from 0.62 V down to 0.02 V.

## Cause

The comparator clock rose with the undelayed phase 1, about 1 ns before p1d closed the bottom-plate
switches. At that edge the preamplifier drains fall from vdd to ground in about 0.3 ns and the tail
follows them, so the channel charge of the input devices moves onto their gates. With every plate
of the adder floating, the top node has only about 40 fF to ground through the parasitics, against
about 85 fF of gate-to-channel capacitance from the three comparators, so the top plates followed
the drains down by 0.7 V.

Below about -0.3 V the top-plate switch (gate at 0 V, its other side on refn) starts to conduct and
its drain junction is forward biased, so charge that the adder must hold can leak away. At tt the
settled phase 1 level came out the same before and after the fix (0.104 V against 0.103 V), so no
charge was lost there. The margin at the other corners was not known.

## Fix

The comparator clock now rises only after p1d. Its first gate in `clockgen` is a NAND of the buffered
phase 1 and p1d, and its falling edge still follows the undelayed phase 1, so the decision instant
is unchanged. The kickback then meets bottom plates that are driven through their switches.

| Figure (`clk_edges`) | tt | ss_cold |
|---|---|---|
| Comparator clock rise after p1d, 50% to 50% | 0.20 ns | 0.31 ns |
| Slowest switch-phase edge | 0.260 ns | 0.332 ns |
| Smallest non-overlap gap | 3.96 ns | 3.70 ns |

The quant_levels testbench now drives the quantizer through the real clock generator, loaded as in
clk_edges, so the order of p1d and the comparator clock is the one each corner produces. It prints
the lowest voltage of the two adder tops and the six threshold tops over the three staircase
windows (`top_min_v`), and the row `quantizer_top_plate` holds it above -0.1 V at every corner.

| Figure (`quant_levels`) | tt | ss_cold | ff_cold |
|---|---|---|---|
| Lowest top plate (`top_min_v`) | 0.0017 V | 0.034 V | -0.030 V |
| Lower threshold | -0.4125 V | -0.3875 V | -0.4125 V |
| Middle threshold | 0.0025 V | 0.0025 V | 0.0025 V |
| Upper threshold | 0.4125 V | 0.3875 V | 0.4125 V |
| Quantizer supply current | 5.51 uA | 4.09 uA | 6.71 uA |

ff_cold, with the largest supply and so the largest reset step, gives the lowest figure of the
three. ss_hot was not run.

The top plates still undershoot their settled phase 1 level by about 0.1 V at tt, because the reset
takes 0.3 ns while the bottom plates recover through their switches in 1 to 3 ns. The lowest
figure falls at the ends of the staircase, where |y| = 0.46 V moves one side's level down by about
0.05 V. In the modulator |y| reaches about 0.65 V at -3 dBFS, which lowers it by another 0.02 V, to about
-0.05 V at ff_cold (an estimate from the slope of the staircase, not a modulator run).

A preamplifier reset limited to about 5 ns by an always-on 0.3/2 um device in series with each reset
switch removed the undershoot (`top_min_v` 0.099 V at tt and 0.127 V at ss_cold). It was not kept,
because the latch's NMOS path then conducts against the latch reset until the drains are low, which
raised the quantizer supply current at tt from 5.5 to 19.4 uA.

The quant_levels testbench now starts from zero (`uic`) with the SR latches set by `.ic`. With the
comparators clocked by the clock generator the first phase 2 fires them, and with the top plates
floating in phase 1 ngspice found no operating point at ss_cold. The six settling clocks come before
anything is measured. At tt the outer thresholds are those of the earlier testbench, and the middle
one moved by one 5 mV step of the staircase, from -0.0025 V to 0.0025 V.

*Source of the figures: the schematic. The dip before the fix and the earlier thresholds come from an
ngspice run at tt of the quant_levels deck of commit 20d9b05, as signoff writes it, with the top and
bottom plates and the comparator nodes saved, and from `signoff sim` of that deck at tt. The tables
come from `signoff sim signoff/vindsm.toml quant_levels` at tt, ss_cold and ff_cold and `clk_edges`
at tt and ss_cold on the fixed clock generator. The undershoot, the signal-dependent levels and the
current-limited reset come from ngspice runs of 12 clocks of the new deck at tt, ss_cold and ff_cold
and from `signoff sim` runs of quant_levels at tt and ss_cold with that reset.*
