# DWA selection lost in co-simulation

## Seen

In the first whole-modulator runs (schematic with the co-simulated logic, tt, single decks in work
folders before commit 7b5fb2f) the logic reported count 3 while the DAC applied one element, and
the loop ran away to the rail. The event dump of the logic's pins showed the thermometer inputs
changing 52 ps apart (t1 and t2, then t0) and only the last of the resulting selection changes
(sel2) reaching the DAC drivers. It happened after a few clocks at reltol 1e-4 and at once at
reltol 1e-3.

## Cause

d_cosim replays the input events of an accepted analog timestep in one call. When two of those
events each change an output, its output routine runs twice in the call, and the second run clears
the change flags that the first one set, so the first change never leaves the model. The Verilated
logic has already recorded the new output and never sends it again.

## Fix

- `rtl/dwa.sv` gates the selection with `ready`, the AND of the three decision-valid bits, forced
  low while the phase 1 clock is high (`ready = &valid & ~clk`, `select[k] = ready && ...`). The
  outputs now change only at the rising edge of phase 1 (code registered, ready and selection
  drop together) and when `ready` rises, each from a single input event. Thermometer bits that
  arrive before the last valid bit change no output. In silicon the gating also keeps a
  half-decided selection off the DAC drivers.
- The comparator's decision-valid rises only after both q and qb hold the decision (a NAND of
  copies of q and qb), so the last valid bit never arrives in the same step as a thermometer bit.

## Guard

`benches/mod_post.py` prints `dac_errors`, the clocks whose x1 step differs by more than 50 mV
from half the difference between the input and the DAC level that the code asks for. The row
`dac_code_agreement` holds it at 0 for every `mod_dc` run; in the clean-clone CI runs of
2026-12-23 (commits 3433cff and cc0589a) it was 0 in all 20 runs of each (schematic, 4 corners,
5 levels).
