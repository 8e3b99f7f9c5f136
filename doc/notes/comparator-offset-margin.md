# Comparator offset: no margin to the 5 mV sigma

In the CI run of 1bb99b8 the upper comparator's input-referred offset sigma inside the quantizer
read 5.18 mV at tt over 30 fixed-seed samples, against the 5 mV of `comparator_offset_high`. The
same comparator read 3.73 mV in the CI of 3db1b68. The lower comparator moved from 3.74 to
4.42 mV and the middle one from 4.59 to 4.23 mV (ss_cold). The comparator itself did not change.

## Cause

The dither mode placed 16 MOS and six capacitors in `design/quantizer.sp` ahead of the three
comparators, so the sign-off's fixed seeds now give each comparator device another draw. With the
dither devices and the replica capacitors moved after the comparators in a scratch copy
(`signoff sim signoff/vindsm.toml comp_quant --corner tt`, 2026-12-25, not kept), the three sigmas
read 3.68, 4.46 and 3.66 mV, close to those of 3db1b68. The new devices' own mismatch does not
move the thresholds. The comparator's true sigma is about 4.3 mV, and a sigma taken from 30
samples has a spread of about 13%, so some draws of the same circuit pass and some fail. The row
needs a comparator whose sigma is well under 5 mV, not a luckier draw.

## Attempts

| No. | Change, scratch copy, `comp_quant` at tt | Sigma lower / middle / upper | Other rows |
|---|---|---|---|
| 1 | Preamplifier pairs 14/0.5 um (ng 4), latch inputs 20/0.25 um (ng 8), tail 4 um, preamplifier reset 1 um, every other device as drawn | 4.11 / 3.83 / 5.15 mV | `quantizer_top_plate` -0.152 V (limit -0.1 V), decision 1.98 ns at ss_hot |

Twice the area of the preamplifier pairs and latch inputs did not lower the upper comparator's
sigma, so those devices are not its main source, and the larger gates pulled the adder's top
plate below its limit. The next step is to find the dominant source by running the 30 samples with
mismatch on one group of devices at a time (the latch's cross-coupled pair and its reset, the
threshold replicas' switches, the ladder), then to size that group. The row stays in
`signoff/pending` until then.
