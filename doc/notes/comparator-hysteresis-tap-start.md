# Comparator hysteresis at ss_hot came from the ladder taps' start

## Seen

At ss_hot without mismatch, comp_quant closed the lower comparator's bracket inverted by 1.03 mV:
it decided high at -9.26 mV and low at -8.23 mV at its input, which read as a memory of the
previous decision of 4.9 mV at y. Its threshold sat 37.5 mV below nominal at y, and the timing
clock at 1 mV decided against its aim, so `comparator_decision` had no figure there (schematic,
`signoff sim` of comp_quant at ss_hot on commit 614cf9a).

## Cause

No node of the comparator holds its decision. A probe deck, the quantizer of comp_quant with y
fixed for each clock and every test clock preceded by a clock far above or far below the lower
threshold, saved every node of the lower comparator at ss_hot (schematic, outside the project).
0.5 ns before the comparator clock fell, the tail, the preamplifier drains, the cross nodes
(0.8354 V on both sides), the latch outputs and the set and clear nodes agreed within 0.1 mV after
a high and after a low decision. Only the SR latch differed, and it sits behind the inverters.

The decisions moved with time instead. At the same input (-8.75 mV) the comparator decided high in
the third clock and low from the fifth on. vcm read 0.29 V at the end of the first phase 2 and
reached 0.60 V only after about six clocks. It was 0.58 V in the clock that decided high at
-9.26 mV and 0.600 V in the clock that decided low at -8.23 mV. The testbench's `.ic` on vcm, thlo
and thhi had no effect, because cap_cmim places a 55 mOhm resistor in series with its capacitance
on an inner node. With `uic` that inner node starts at zero and pulls the tap with it, so each tap
charged from near zero through the ladder into its 2 to 4 pF. The lower comparator is searched
first, in the clocks in which the taps were still settling, and a tap error moves the outer
thresholds through the gm ratio of the two pairs (`quantizer-threshold-common-mode.md`). The
inverted brackets of 0.70 to 0.96 mV that 7 of the 30 mismatch samples at tt showed for the lower
comparator come from the same start.

## Fix

comp_quant now starts the inner node of each tap capacitor at its tap's level. vcm then starts at
0.603 V and stays within 2 mV of its settled value over the run, so the deck settles one clock
instead of two. The comparator is unchanged (53 MOS each, 708 in the whole modulator).

The testbench also measures the hysteresis itself. Every clock is filed under the comparator's
previous decision, and the search closes a bracket of at most 0.1 mV for the threshold after a
low decision and another for the threshold after a high one. `hysteresis{k}_mv` is the difference
of the two at the comparator input and `hysteresis{k}_y_mv` the same at y, which the model takes.
The row `comparator_hysteresis` holds the largest of the three to 0.25 mV.

## Results

comp_quant without mismatch, schematic, `signoff sim` on commit 47afb72 (2026-12-25; ss_hot on the
same search before its output was rounded to 0.1 uV):

| Corner | Hysteresis, comparators 0, 1, 2 | Thresholds at y | Decision at 1 mV | Clocks | Time points |
|---|---|---|---|---|---|
| tt | 0.002, 0.002, 0.001 mV | -0.4116, -0.0000, 0.4116 V | 1.28 ns | 28 | 11158 |
| ss_cold | 0.000, 0.041, 0.000 mV | -0.3853, 0.0000, 0.3854 V | 1.91 ns | 27 | 10554 |
| ss_hot | 0.010, 0.041, 0.000 mV | -0.4069, 0.0000, 0.4069 V | 2.12 ns | 29 | 11001 |
| ff_cold | 0.002, 0.041, 0.002 mV | -0.4124, 0.0000, 0.4124 V | 0.81 ns | 27 | 11377 |

Each figure is within the sum of its two brackets, at most 0.16 mV. The middle comparator's
0.041 mV at three corners is that resolution: its first clock falls 0.5 uV from its threshold and
closes the bracket after a low decision at 0.041 mV wide.

With a deliberate memory added to a copy of the testbench (y moved by +-1 mV with the lower
comparator's held decision, through a 20 ns filter), ss_hot read `hysteresis0_y_mv` = 2.20 mV
against the 2 mV put in, 0.04 mV at the input, which that memory precedes, and under 0.003 mV for
the other two comparators.

The search takes 27 to 29 clocks against 20, and 10,500 to 11,400 time points against 7,500 to
8,000. Side by side at tt on a loaded machine, a run took 69 s of transient against 51 s for the
search of commit 614cf9a.

## Model

The `model` bench at ss_hot on commit 1814139 takes the new thresholds and hysteresis (0.19 mV at y,
the middle comparator's resolution) and gives:

| Figure | Before (614cf9a) | After |
|---|---|---|
| `sndr_db` | 78.65 dB | 79.79 dB |
| `term_comparator_v2` | 2.66e-10 V2 | 5.39e-11 V2 |
| `sndr_mismatch_min_db` | 77.84 dB | 79.62 dB |
| `overload_free_dbfs` | -1.3 dBFS | -1.1 dBFS |
