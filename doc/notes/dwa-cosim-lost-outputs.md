# DWA selection lost in co-simulation

## Seen

In the first whole-modulator runs the logic reported count 3 while the DAC applied one element, and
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

The selection is gated by `ready` (the AND of the three decision-valid bits) in `rtl/dwa.sv`, so
the outputs now change only at the phase 1 rising edge (code) and when `ready` moves (selection and
ready together), each from a single input event. The thermometer bits that arrive before the last
valid bit change no output. In silicon the gating also keeps a half-decided selection off the DAC
drivers.
