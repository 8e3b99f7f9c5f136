# DWA logic verification and flow

The DWA logic is checked by three command benches. `dwa_bench` runs `benches/dwa_bench.sv` in Icarus
against a reference model of its own, `dwa_reset` runs `benches/dwa_reset.sv` with unknown inputs
around reset, and `dwa_flow` takes `rtl/dwa.sv` through the kit's stock OpenROAD flow (`flow/dwa/`)
and times the routed logic in OpenSTA.

## Bench

Every clock of the bench follows the modulator's timing. Phase 1 rises and the logic takes the held
decision, decision-valid drops 5 ns later while the SR latches hold, and after phase 1 falls the
thermometer bits change first and decision-valid rises one comparator at a time. Between those bits,
ready and select must stay low. A monitor flags every change of select to a value other than zero or
the settled selection, and every rise of ready before all three comparators have decided or while
phase 1 is high.

The runs cover every triple of counts from each of the three pointer positions (each followed by a
count of one, which shows where the pointer went), all eight comparator patterns from each position,
eight decisions whose last comparator arrives 37 ns after phase 1 falls, and 2000 clocks of
fixed-seed random patterns, decision-valid orders and delays with 35 resets asserted in phase 1 or
phase 2.

A thermometer bubble counts every comparator that is high, so 010 selects one element and 101 two. A
single wrong comparator then moves the DAC by one level at most. The bench's model holds this as a
table of the eight patterns.

While reset is low, ready still follows decision-valid and select takes its elements from element 0.
Only the pointer and the code are held at zero.

Of eleven single changes tried on a scratch copy of `rtl/dwa.sv`, the bench failed ten with between
62 and 16,824 failures. The one it passes (a pointer that wraps at a sum above 3 instead of 3 or
more) lets the pointer hold value 3, which selects and advances exactly like value 0, so the outputs
do not change.

## Flow

The flow runs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the platform.
No slow, cold Liberty exists there, so the ss_cold decision-path budget is timed with the slow, hot
library and a 5% derate.

The decision inputs (`therm`, `valid`) carry a set_max_delay of 2 ns to `select` and `ready`. That
is the d_cosim delay in `design/vindsm.sp`, and the two level bridges keep 0.5 ns each of the 3 ns
that bridges and logic have at ss_cold.

Two things went wrong in the first runs.

- The output delay of `select` and `ready` refers to the same falling edge as the decision inputs,
  which gave a hold check at that edge. The flow's hold repair put a 0.65 ns delay gate
  (`sg13g2_dlygate4sd3_1`) into the path from `therm[0]` to `select[0]`. The SDC now drops the hold
  check on those paths, because the DAC drivers latch nothing at that edge.
- The flow's reference-SDC step after global routing recreates the clock with a 50% duty cycle, and
  every later stage timed the falling edge at 97.7 ns instead of 92.6 ns.
  `flow/dwa/restore_clock.tcl` restores the waveform after global routing, and the slack is measured
  with the committed SDC in any case.

*Source: `benches/dwa_flow.sh` and `signoff sim signoff/vindsm.toml dwa_flow`, and the benches on
clean and modified copies of `rtl/dwa.sv` in scratch folders, on 2026-12-25 during the design.*
