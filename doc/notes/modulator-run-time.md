# Whole-modulator run time and clock counts

## Seen

The first whole-modulator deck (schematic, reltol 1e-4, 1 ns step, sparse solver) took 22.5 min for
161 clocks at tt on its own, run as a single deck in a work folder, 8.4 CPU s per clock. Twenty `mod_dc` runs (5 levels at 4 corners) and two
`mod_peak` runs at that rate, with 32 + 128 clocks each, would take about 60 min on 8 cores, over
the 45 min that the whole `signoff run` may take.

## Cause

The whole circuit is about 700 transistors with a d_cosim instance, and ngspice takes 270 to 600
time points a clock around the switching edges. Tight reltol and a 1 ns maximum step set most of
them.

## Fix

- The modulator decks run at reltol 1e-3 with KLU and a 4 ns print step (`tran 4n`), with the
  other options of the sign-off configuration. At tt and vin = 0.18 V, reltol 1e-3 gave the same
  code stream as reltol 1e-4 over 90 clocks and the same mean code; the 4 ns step with KLU gave the
  same mean code and no DAC disagreement (`dac_errors` 0). These comparisons were run on single
  decks in work folders, one ngspice thread each.
- The decks run 16 settling clocks and 128 measured clocks (`.param clocks=144`,
  `SETTLE_CLOCKS = 16` in `benches/mod_post.py`). The integrators start from their reset state
  (`uic`) and reach their limit cycle within a few clocks, so 16 settling clocks leave margin.

## Measured

| Run | Condition | CPU time per clock |
|---|---|---|
| single deck at tt, vin = 0.18 V, reltol 1e-3, 4 ns, KLU, alone on the machine | schematic | 3.6 s (9.7 min for 161 clocks, 271 time points a clock) |
| `signoff run signoff/vindsm.toml` in the clean-clone CI run of 2026-12-23 (commit 3433cff), 8 runs at once | schematic, tt, 5 levels | 4.6 to 4.8 s (672 to 695 s of "Transient analysis time" for 145 clocks) |
| same run, all 20 `mod_dc` runs | schematic, 4 corners | 4.1 to 5.1 s (591 to 738 s) |
| `signoff run signoff/vindsm.toml` in the clean-clone CI run of 2026-12-23 (commit cc0589a), 8 runs at once | schematic, tt, 5 levels | 3.4 to 3.5 s (495 to 506 s for 145 clocks) |

The CPU figures are ngspice's own "Transient analysis time" (`rusage trantime`), printed in each
run's log. In the run of commit 3433cff the spec check took 2252 s and the whole CI 37 min; in
the run of commit cc0589a, 1765 s and 29 min. Both are under the 45 min bound. Each further DC level at every corner adds about 4 x 690 s of CPU time, about 6 min on
8 cores.
