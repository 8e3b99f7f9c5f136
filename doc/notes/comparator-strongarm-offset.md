# Single-stage StrongARM misses the offset budget

## Seen

The PMOS-input StrongARM with a threshold pair in parallel with the input pair had an estimated
input-referred offset sigma of 6 mV once its inputs sat at the adder's common mode (0.16 to 0.25 V
at the decision). The offset moved by 0.75 to 1.9 mV per mV of threshold shift in the PMOS
cross-coupled pair, and by up to 1.9 mV per mV in the NMOS latch, depending on the sizes. The best
sizing that kept the decision within 2 ns at tt and 3 ns at ss_cold gave 5.6 mV, and a weak tail
that reached 4.2 mV took 3.9 ns at tt.

## Cause

Four devices are stacked (tail, input, PMOS latch, NMOS latch) on 1.08 to 1.2 V. The input drains
rise to the tail voltage before the PMOS latch conducts, so the input pair is in triode while the
latch nodes charge and the latch mismatch decides. The threshold pair also takes half of the tail
current without carrying signal, which halves the integration gain.

## Fix

The comparator is now a PMOS preamplifier (tail, input pair and threshold pair, drains reset to
vss) driving an NMOS StrongARM latch whose input devices are gated by the preamplifier drains. The
preamplifier pairs stay in saturation up to the latch threshold. The measured sensitivities are
0.93 for the input devices, 0.59 for the latch input devices and 0.085 for the cross-coupled NMOS,
and comp_offset gives a sigma of 3.9 mV over 30 samples at tt.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
