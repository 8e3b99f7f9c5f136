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

## 64 measured clocks and the loop estimate (2026-12-24)

### Seen

With the chopper-stabilised, extracted OTA1 and trtol 1 a whole-modulator clock costs 10 to 14 CPU
s, three to four times the figures above, and the 22 DC runs of 16 + 128 clocks alone took about
33,000 CPU s, which kept CI near or over the 120 minutes that it may take
(`doc/notes/ci-run-time.md`). On the machine of this change one run at tt and 0.18 V took 2028 s of
transient analysis for 145 clocks (118,424 time points), 14 s a clock.

### Cause

The run length was set by the mean-code estimate: the triangular-window mean of the codes differs
from the input by a residual of the quantization error that only a long window makes small. In the
architecture's ideal loop (a1 = a2 = 0.5, k1 = 2, k2 = 1.4) at 601 DC levels from -0.3 to 0.3 V,
that residual reaches 0.048 %FS over 16 + 128 clocks, and 0.197 %FS over 12 + 64 clocks (0.164
%FS at -0.21 V), too much of the 0.5 %FS row to shorten the window.

### Fix

`benches/mod_post.py` reads the DC value from the loop equation. Integrator 1 follows
x1[n+1] = x1[n] + a1 (u - v[n]) + e[n], where e[n] holds every error of the circuit, so over N steps
mean(v) + (x1[N] - x1[0]) / (a1 N) = u + mean(e) / a1 exactly: the value that the mean code reaches
over an unbounded record, with no residual of the quantization error. The script takes x1 at the
end of each phase 2, as the DAC-agreement count already did. An error of a1 itself enters only
through the residual term, at most 0.8 V / (a1 N) = 2.5 %FS times the relative error over 64
steps. The decks now run 12 settling clocks and 64 measured steps (`.param clocks=77`, 78 clocks of
simulated time against 145), and `tests/test_mod_post.py` holds known-answer cases: the ideal
loop's codes at -0.21 V, where the window mean misses by more than 1 mV and the estimate is exact,
and an added integrator error of +-1.5 mV a step that must read as 0.5 %FS.

On the 145-clock record of the tt, 0.18 V run above, windows of the same record:

| Settling + measured clocks | Loop estimate | Triangular mean | swing1 | swing2 |
|---|---|---|---|---|
| 16 + 128 (the old window) | 0.1115 %FS | 0.0801 %FS | 0.2654 V | 0.2263 V |
| 12 + 64 (the new window) | 0.1135 %FS | 0.2020 %FS | 0.2522 V | 0.2101 V |
| 16 + 64 | 0.1096 %FS | 0.0758 %FS | 0.2522 V | 0.2101 V |
| 44 + 64 | 0.1091 %FS | 0.1389 %FS | 0.2654 V | 0.2263 V |
| 76 + 64 | 0.1096 %FS | 0.0126 %FS | 0.2654 V | 0.2263 V |

The loop estimate stays within 0.005 %FS wherever the window lies, where the triangular mean moves
by 0.19 %FS. No DAC disagreement in any window.

### What the shorter window gives up

The swing rows take the largest integrator output over the measured clocks, so 64 clocks see less
of the path than 128: at tt and 0.18 V x1 peaked at 0.2522 V in clocks 12 to 76 and at 0.2654 V
later in the run, 5% more. In the ideal loop at 1201 DC levels from -0.3 to 0.3 V, the largest |x1|
over clocks 12 to 76 is on average 87% of its largest over 3000 clocks (5th percentile 63%), and
over clocks 16 to 144 90% (5th percentile 72%); for x2, 86% and 90%. At the five levels of the
rows the ideal loop reaches its long-run peak within either window. Neither window gives the peak
over every path of a DC input, and the 0.05 V spread that two valid paths showed
(`doc/notes/ci-run-time.md`) is larger than the difference between them. The rows keep their 0.4
V limit; the last CI run with 128 clocks (commit ef4855f) gave a largest x1 of 0.290 V and x2 of
0.244 V. The model's fine DC sweep, which comes with the model, is to report the worst swings
between the transistor levels over long records.

*Source: `signoff sim signoff/vindsm.toml mod_dc --corner tt --at vin=0.18` on commit 4ae77e1 with
the new `benches/mod_post.py` (the deck still of 145 clocks), its record re-read with other windows
by the functions of that script; the ideal-loop figures from `benches/window_study.py` (the loop
equations of the architecture in numpy). Extracted OTA1, other blocks schematic.*
