# Comparator offset and decision time inside the quantizer

## Seen

The comp_quant testbench runs the quantizer with its clock generator and searches each
comparator's threshold by changing u between clocks (ngspice `stop`, `alter`, `resume`). At tt,
on the schematic, without mismatch:

| Settings | Offsets, comparators 0, 1, 2 | Decision time at 1 mV | Clocks | Transient time |
|---|---|---|---|---|
| reltol 1e-4, gear, 2 ns ceiling | -3.31, 0.09, 3.12 mV | 1.30 ns | 21 | 104 s |
| reltol 1e-3, KLU, 4 ns ceiling | -3.44, -0.09, 3.36 mV | 1.28 ns | 20 | 46 s |

A five-step bisection of the same deck, with the reference settings, gave -3.53, +0.51 and
+3.53 mV with 1 mV wide brackets. The middle comparator flips within 0.1 mV of zero input, so the
bottom-plate switches that open on p1d while it decides shift it by less than 0.1 mV. The outer
comparators flip about 3.4 mV from their threshold replicas, which is the +-12 mV threshold error
at y that quant_levels also shows.

Two clocks placed 30 uV and 10 uV from the middle threshold (`--at metastable=2`, fast settings)
completed. The latch took 0.90 and 0.92 ns against 0.79 ns at 1 mV, and its outputs rose 56 mV over
vdd as the clock fell, as they do in every clock. The whole-modulator stop of review finding FC-4
was seen in that same state (55 mV over vdd, 0.6 ns after the clock, undecided), so the state
itself is normal and was not reproduced as a stop here.

## Cause

Charged from zero, the bottom plates pulled vcm down for several clocks, and with one settling
clock the second decision was more than 9 mV wrong at tt. At ss_cold the first decision of the
lower comparator was still inconsistent with one settling clock.

## Fix

The deck starts every adder and replica plate where phase 2 leaves it and settles two clocks.

## Mismatch

With two settling clocks, `signoff sim` of comp_quant over 30 fixed-seed samples (the samples that
CI runs) gave these offset sigmas at the comparator input:

| Corner | Lower | Middle | Upper |
|---|---|---|---|
| tt | 3.45 mV | 4.60 mV | 3.74 mV |
| ss_cold | 3.05 mV | 4.61 mV | 3.59 mV |

The middle comparator's 4.60 mV compares with 3.88 mV from comp_offset, which held the
bottom-plate switches on. Inside the quantizer the offset is therefore larger, and it uses 92% of
the 5 mV row. The figure also holds the mismatch of the adder and replica switches and capacitors,
which is what the loop sees. In 7 of the 30 samples at tt the lower comparator's bracket closed inverted by 0.70 to 0.96 mV (it
decided high below an input at which it had decided low), and the run printed
`offset_mv = search_failed`. The offset of such a sample is the middle of the inverted bracket. No
row reads `offset_mv`, and the decision row runs without mismatch. An inverted bracket of that size
points to hysteresis, which the model does not carry yet.

A run took 42 to 55 s of one core, and the 30 samples of one corner took 14 minutes on two cores.
comp_quant also reads the three thresholds at y and the lowest top plate after its settling
clocks, so quant_levels and comp_offset no longer run in CI (quant_levels is kept for
`benches/crossings.py`). At ff_cold the lowest top plate read -0.028 V against -0.030 V from
quant_levels' staircase, which reaches 0.06 V further out in u.

## Failure: hysteresis at ss_hot

Without mismatch at ss_hot the lower comparator decided high at -9.26 mV and low at -8.23 mV,
depending on its previous decision, so its search closed a bracket inverted by 1.03 mV (4.9 mV at
y), and its threshold lies 37.5 mV below nominal at y. The timing clock at 1 mV beyond the aim then
decided against the aim. The first cut counted that as a failed search and printed
`search_failed` for every figure, which also stopped the `model` bench, which needs only the
thresholds and the hysteresis. The deck now prints the thresholds, offsets and hysteresis, and
withholds only `t_decide_ns` (printed as `decided_against_aim`), because that comparator's decision
at 1 mV was not timed. `comparator_decision` therefore has no figure at ss_hot and stands in
`signoff/pending`. The cause was not in the comparator but in the testbench's start, which left
the ladder taps settling while the lower comparator was searched. It is mended, and the testbench
now measures the hysteresis after a low and after a high decision
(`comparator-hysteresis-tap-start.md`).
