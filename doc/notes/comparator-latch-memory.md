# Comparator latch memory from state-dependent loads

## Seen

With a NOR SR latch and NAND3 gates hung directly on the StrongARM outputs, the comparator decided
+0.5 mV and +1 mV inputs as negative and -0.5 mV as positive at tt, each time opposite to the
decision it held.

## Cause

The NAND3 that checks the decision had its other inputs at the held q and latch_q. Its stack node,
and so the gate capacitance that each latch output saw, depended on the previous decision. The two
regenerating nodes were loaded unequally by a few fF, and the latch had too little gain before
regeneration to hide it.

## Fix

Each latch output now drives exactly one inverter, and the SR latch and the valid logic hang on the
inverter outputs (set and clear). Decisions at +-1 mV are correct in both orders at every corner in
the comp_decide testbench.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
