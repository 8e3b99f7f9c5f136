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
The ss_cold run with two settling clocks and the mismatch runs were not run yet.
