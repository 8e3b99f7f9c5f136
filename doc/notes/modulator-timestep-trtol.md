# mod_dc: 'timestep too small' at clock edges, mended by XSPICE's own trtol

## Seen

In the clean-clone CI run of commit 69b5678 (2026-12-24), 8 of the 20 `mod_dc` runs stopped with
"Timestep too small ... cause unrecorded", at every corner: tt at -0.21 V and 0.18 V, ss_cold at
-0.3 V and 0.18 V, ss_hot at -0.21 V, ff_cold at -0.3 V, -0.21 V and 0 V. Each stop fell 0.5 to
1.5 ns after a clock edge: after phase 1 fell at ss_cold, after phase 2 rose at tt, after phase 2
fell at ff_cold and ss_hot, between 1.6 us and 25.3 us into the run. With ngspice's `set ngdebug`,
the stop at ff_cold and 0 V showed a NaN Newton solution in the failing time point (ngspice named
refp, the first node that no source holds), and the rppd and rsil resistors warned of voltages
beyond their vmax in the same step, and never before it: one Newton step ran away, and no shorter
step recovered from it.

## What it was not

Each on the run deck of a stopped run, one ngspice run a core, in work folders:

| Change | Result |
|---|---|
| OTA1's schematic in place of its extracted layout (ff_cold, 0 V) | stopped the same way at 15.8 us |
| Sparse in place of KLU | stopped at the same time point as KLU at ff_cold -0.21 V (8.00379 us) and ss_cold 0.18 V (7.12526 us), and at 11.6 us at tt -0.21 V |
| no 1 TOhm shunt (schematic OTA1, ff_cold, 0 V) | stopped at 2.25 us |
| gmin 1e-10, or 100 Newton iterations a time point | stopped at the same time point |
| abstol 1e-10 with vntol 1e-5 | stopped at 1.75 us at ff_cold 0.18 V |
| trapezoidal integration | stopped at 3.51 us |

The schematic run with the chopper held in one state (ff_cold, 0 V) ran all 144 clocks. That is a
single run, so it only suggests that the chopper-stabilised OTA1 makes the edges harder; the
earlier CI runs with the unchopped OTA1 ran all 20 levels. The cause inside the simulator was not
found.

## Fix

XSPICE lowers ngspice's truncation-error tolerance trtol from 7 to 1 when a circuit holds
code models. The deck had set it back to 7 (`set xtrtol=7`) to save time points; it now keeps 1,
so the time step stays short through each edge. The four stopped runs taken again with trtol 1 ran
all 144 clocks:

| Corner, input | Time points | Tracking error | swing1 | swing2 | DAC errors |
|---|---|---|---|---|---|
| tt, -0.21 V | 118,559 | 0.128 %FS | 0.290 V | 0.244 V | 0 |
| ss_cold, 0.18 V | 113,003 | 0.096 %FS | 0.247 V | 0.218 V | 0 |
| ff_cold, -0.21 V | 125,709 | 0.160 %FS | 0.259 V | 0.217 V | 0 |
| ff_cold, 0 V | 127,442 | 0.144 %FS | 0.206 V | 0.149 V | 0 |

In the clean-clone CI run of commit ef4855f, with trtol 1, all 20 `mod_dc` runs and both `mod_peak`
runs ran their 144 clocks at every corner (extracted OTA1), in 25 to 33 minutes a run.

The cost is about twice the time points: the stopped ss_cold run at -0.3 V had taken 45,424 for its
first 129 clocks with trtol 7. reltol 1e-4 with trtol 7, the tool notes' advice, also ran through
(ff_cold 0 V, 145,701 points; ss_cold 0.18 V, 128,171), at a higher cost. The time-out of `mod_dc`
and `mod_peak` went from 40 to 90 minutes a run.

With trtol 1, ngspice placed some pairs of time points closer than wrdata printed them (about
1e-14 s at 2e-5 s), so two rows had the same time: twice in each ff_cold run and once at tt (at the
rise of phase 2). The deck now prints 15 digits (`set numdgt=15`): the tt, -0.21 V run taken again
so gave 84,643 rows with no repeated time and the same figures as in CI. `benches/mod_post.py` still
keeps the later of two rows with the same time and fails a record whose time goes back (tests in
`tests/test_mod_post.py` and `tests/test_powerup_post.py`).

The -6 dBFS sine run of review finding FC-4 stopped in the same way with the old settings. Taken
again at tt with trtol 1 (the `mod_dc` deck of the CI run of cba9d20 with a 15 kHz, 0.3 V peak
sine in place of the DC source, 600 clocks, by hand with ngspice 45 on 2026-12-25, extracted OTA1),
it ran to its end: 490,894 time points in 11,433 s of transient analysis, no clock whose
integrator 1 step disagrees with the registered code by more than 50 mV after the first 12, x1 up
to 0.299 V and x2 up to 0.277 V, and a loop estimate of 24.96 mV over the run against a mean input
of 25.69 mV (the -0.12 %FS offset). The review's run had stopped after about 386 clocks, on the first
circuit and with trtol 7. The stop does not recur with trtol 1 and the present circuit; which of
the two changes mended it was not separated, and trtol 7 was not run again on the sine. The row
`ramp_dac_agreement` keeps a whole-modulator run through every threshold in CI: a -0.45 to +0.45 V
ramp at tt that must reach its end.

*Source: the run decks that `signoff run` wrote in the CI run above, run again by hand with
ngspice 45 on 2026-12-24 with the changes named; figures from `benches/mod_post.py`. Extracted
OTA1 unless the row says schematic.*
