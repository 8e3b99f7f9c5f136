# CI run time: 90 minutes, over the 60 that CI should stay under

## Seen

The clean-clone CI run of commit ef4855f (2026-12-24) took 145 minutes; the next CI, on the
commit after it, did not finish within its 7200 s and was refused. The spec check took 8018 s and
the faults check 626 s. From the run folders of that CI run (start and end of each run, eight runs
at a time), the CPU time of the spec check was about 56,400 s:

| Bench | Runs | CPU s in all |
|---|---|---|
| `mod_dc` | 20 | 33,093 |
| `int1_offset` | 30 | 6,826 |
| `mod_peak` | 2 | 3,605 |
| `mod_powerup` | 2 | 3,292 |
| `bias_startup` | 5 | 2,551 |
| `quant_levels` | 4 | 1,996 |
| `ota1_psrr` | 30 | 1,757 |
| the other ten benches | 68 | 3,326 |

The last two runs to start, the two `mod_powerup` runs, began at 6351 s and held two cores for
27 minutes while the other six stood idle.

## Cause

- Whole-modulator runs: a clock of the whole modulator costs about 10 s at trtol 1. A profile of 13
  clocks at tt (`rusage all`, one ngspice thread) gave 10,825 time points, 29% of them rejected,
  39,332 Newton iterations and 107 s of the 118 s in loading the devices: 708 MOS transistors in the
  PSP model and 80 r3_cmc resistors, 2.7 ms an iteration. The time points sit at the clock edges,
  ten to thirty a 0.5 ns bin (`doc/notes/modulator-timestep-trtol.md` on why trtol is 1).
- Four block benches took internal steps no longer than their print step, because ngspice's
  largest step defaults to the print step: 0.1 ns in `int1_offset` (40,500 points for 21 clocks),
  0.2 ns in `ota1_psrr` and `ota1_gain`, 0.5 ns in `quant_levels`.
- signoff starts the benches in the order of the rows, so the longest project run came last.

## Fix

- `int1_offset`, `ota1_psrr`, `ota1_gain` and `quant_levels` let the internal step grow to 2 ns
  between the edges (`tran TSTEP TSTOP 0 2n`); the edges still get the short steps that the
  truncation error asks for. Each was run once before and after on the CI run deck, one thread:

  | Bench, case | Before | After | Transient time after |
  |---|---|---|---|
  | `int1_offset`, tt sample 1 | -0.149101 %FS | -0.149122 %FS (4 ns ceiling: -0.149137) | 53 s alone; the CI run took about 220 s a sample, eight runs at a time |
  | `ota1_psrr`, tt sample 1 | 87.1652 dB | 87.1653 dB | |
  | `ota1_gain`, tt | 71.7565 dB | 71.7565 dB | |
  | `quant_levels`, tt | thresholds -0.4125, 0.0025, 0.4125 V; top plate 1.7 mV | the same thresholds; top plate 2.0 mV | 346 s alone; the CI run took 508 s, eight runs at a time |

- The project rows in `signoff/vindsm.toml` now run longest first: the power-up row, the rows of
  the 105 C and -40 C crossings (each with a 100 us bias ramp), the quantizer, OTA1 noise and
  offset, the comparator, the clock rows.

## Tried for the whole-modulator runs, and not kept

Each on the CI run decks of the `mod_dc` levels that had stopped with trtol 7 (commit 69b5678),
one ngspice thread a run, in work folders, on 2026-12-24:

| Change | Result |
|---|---|
| trtol 7 with 0.1 fF from every node to ground (`cshunt=1e-16`) | ss_cold 0.18 V ran through (50,746 time points, 755 s); ff_cold 0 V stopped at 3.71 us |
| trtol 7 with linear resistors in place of every rsil and rppd (a diagnostic, not the design) | 4 of the 8 stopped (ff_cold -0.21 V, 0 V; ss_cold -0.3 V; ss_hot -0.21 V) |
| trtol 2 and trtol 3 | trtol 2 stopped at ff_cold 0 V at 6.35 us; trtol 3 not run to the end |
| trtol 1 with chgtol 1e-13 (2.2 times fewer time points in 13 clocks) | 2 of 8 stopped (ss_hot -0.21 V, tt -0.21 V) |
| trtol 7 with itl4=5 | stopped at the same time points as before |
| trapezoidal integration at trtol 1, 13 clocks | 17% faster; run longer below |

Every setting that lets the step grow at the clock edges brings the stops back. Reading ngspice's
OSDI load code: an OSDI device is evaluated at the last Newton iterate (`CKTrhsOld`) also when a
time point is retried after a failed Newton, where ngspice's own devices predict from their state
history, so a runaway iterate that gives a NaN is never left. That is a reading of the source, not
a measurement. The whole-modulator decks keep trtol 1 and the default chgtol.

signoff already runs ngspice with one thread (its `.spiceinit` sets `num_threads=1`).

## Trapezoidal integration at trtol 1, and a shorter settling

The CI run decks of commit ef4855f at ff_cold, ss_cold and ss_hot (15 `mod_dc` runs) were run
again with `method=trap` added to the options of the control section and trtol 1 kept, five at a
time beside three other ngspice runs, on 2026-12-24. None stopped. The tt and `mod_peak` decks were
not run.

| Corner | Transient time, gear (CI) | Transient time, trap | Time points, gear | Time points, trap |
|---|---|---|---|---|
| ff_cold | 1858 to 1953 s | 1562 to 1666 s | 125,976 | 91,503 |
| ss_cold | 1501 to 1651 s | 1439 to 1503 s | 114,149 | 79,663 |
| ss_hot | 1528 to 1620 s | 1525 to 1605 s | 107,339 | 78,141 |

Trap takes about 30% fewer time points but more Newton iterations each, so the 15 runs took 8% less
time in all. Its code streams part from gear's within a few clocks, because the loop's limit cycle at
a DC input follows whichever path small numerical differences start. The tracking errors moved by at
most 0.016 %FS, one step of the window's resolution, and the swings moved either way, most at
ff_cold and -0.21 V: 0.259 V with gear and 0.309 V with trap for integrator 1, 0.217 V and 0.277 V
for integrator 2. The 128-clock swing of a DC level is therefore one sample of a chaotic path, and a
second valid path can lie 0.05 V higher. The worst trap figure keeps 23% margin to the 0.4 V limit.
Trap was not kept: 8% does not bring CI near 60 minutes, and gear has the longer record on this
circuit.

Taking the 128-clock window 8 clocks earlier (8 settling clocks, 136 in a run) was checked on the 22
CI records of ef4855f. It lowered the integrator 1 swing at three levels (ss_hot -0.21 V: 0.2515 to
0.2469 V), so it would ease the swing rows, and was not kept.

## Whole-modulator runs of 12 + 64 clocks (fourth attempt)

The CI of commit 7704bc3 passed in 7029 s, 171 s under the 7200 s that CI may take, and the rows
added after it (two crossing rows, each with a 100 us bias ramp) cost about 1,200 CPU s more in the
run below. A clean-clone run on a later working commit (a3b8a5d, which did not land; its benches are those of
commit 4ae77e1), with other jobs beside it, had not
finished after 131 minutes. The mean-code estimate had set the whole-modulator run length;
`benches/mod_post.py` now takes the DC value from the loop equation, which needs no long window, and
the decks run 12 + 64 clocks in place of 16 + 128 (`doc/notes/modulator-run-time.md`). The swing
rows now see 64 clocks of each level where they saw 128, which is what the earlier settling trial
above was not kept for: at tt and 0.18 V the largest x1 read 0.252 V in place of 0.265 V. It was
taken because CI no longer fitted its 120 minutes otherwise; the note on the run time sets out what
the rows give up, and the model's fine DC sweep is to cover the swings over long records.

The clean-clone CI of commit c52c798 (2026-12-24, 8 cores, nothing else running) passed in 5424 s
(90 minutes): 75 minutes of spec check, 629 s of faults check, the rest tests and OTA1's own
sign-off. From its run folders (start and end of each run, eight at a time):

| Bench | Runs | CPU s in all |
|---|---|---|
| `mod_dc` | 20 | 21,008 |
| `bias_startup` | 6 | 3,383 |
| `mod_powerup` | 2 | 3,322 |
| `int1_offset` | 30 | 2,274 |
| `mod_peak` | 2 | 2,194 |
| `quant_levels` | 4 | 1,737 |
| `comp_offset` | 30 | 987 |
| the other ten benches | 69 | 2,654 |

About 37,600 CPU s in all, 78 minutes on 8 cores if they packed without a gap. A `mod_dc` run of 78
clocks took 913 to 1228 s of transient analysis, 12 to 16 s a clock; on the same machine a run at
tt with two or three other runs beside it took 14 s a clock, so eight runs at a time did not slow
each other much.

## Benches of the model and the logic

The model, the DWA logic and the comparators inside the quantizer add these benches, with the
CPU time of one run outside CI on this machine:

| Bench | Runs in CI | One run |
|---|---|---|
| `model` | 4 | 437 to 531 s |
| `comp_quant` | 64 (30 samples at tt and at ss_cold, and each corner without mismatch) | 42 to 57 s |
| `mod_ramp` | 1 (tt) | 691 s |
| `dwa_flow` | 1 | 62 s on two cores |
| `dwa_bench`, `dwa_reset` | 1 each | under 1 s |

To make room, `comp_quant` also carries the quantizer's threshold and top-plate rows, so
`quant_levels` (4 runs, 1,737 CPU s in the CI of c52c798) and `comp_offset` (30 runs, 987 CPU s)
no longer run in CI, and `int1_offset` measures 8 clocks in place of 16 (30 runs, 2,274 CPU s
before). On samples 1 to 3 at tt the 8-clock offsets read -0.631, -0.719 and -0.838 mV against
-0.624, -0.711 and -0.832 mV over 16 clocks, and a run took 46 s where it had taken about 76 s. The
added benches come to about 5,900 CPU s, and the benches taken out of CI and the shorter
`int1_offset` save about 3,600.

A third `[[fault]]` was not added. The faults check gives each fault an equal share of the cores,
so with three faults each gets 2 of 8, and the bias fault's four 100 us ramps would run in two
rounds of about 750 s where they now run in one.

## Still open

CI passed in 90 minutes (5430 s) on commit 6d2c4c6, with the model, the DWA logic, `comp_quant`
and `mod_ramp` added and `quant_levels` and `comp_offset` taken out: 4755 s of spec check and
590 s of faults check. From its run folders:

| Bench | Runs | CPU s in all |
|---|---|---|
| `mod_dc` | 20 | 19,560 |
| `bias_startup` | 6 | 4,199 |
| `comp_quant` | 64 | 2,938 |
| `mod_powerup` | 2 | 2,779 |
| `model` | 4 | 1,860 |
| `mod_peak` | 2 | 1,728 |
| `int1_offset` | 30 | 1,226 |
| `mod_ramp` | 1 | 676 |
| the other benches | 68 | 2,588 |

About 37,600 CPU s in all, as in the CI of c52c798. The 25 whole-modulator runs take about 24,700
of them, 51 minutes on 8 cores alone. CI under 60 minutes needs a whole-modulator clock near 6 CPU s,
against 11 to 16 now; shorter windows would thin the swing rows further. The kit's PSP103 Verilog-A
source calls no `$limit`, so its Newton iterates get no voltage limiting, which fits the stops at
longer steps but was not measured inside the simulator. Four attempts are recorded above (the
block-bench steps and order, five looser time-step settings, trapezoidal integration, the shorter
window with the loop estimate). The `ci-time` row in `signoff/pending` holds the item, with
90 minutes as its best figure. `model_match` (a whole-modulator run at each corner) and a third
fault wait for room.

## OTA1's extraction with its fingers merged (fifth attempt)

Magic's netlist of OTA1 simulates one device a finger, and tied dummies as devices: 203 MOS against
65 in the schematic, of about 708 in the whole modulator. `layout/merge_extracted.py` (`make
merged`) writes `build/merged/ota1.spice` from it, with parallel fingers of equal nets, model and
length merged into one device with the summed width, finger count and junction areas, and tied
dummies dropped. Every capacitor and resistor is kept, and the junction area and perimeter on each
net and the gate width of each gate and model are the same as in Magic's netlist. Both
configurations take it as `extracted`. `signoff run signoff/ota1.toml` on it ended SIGNOFF PASS:
LVS 73 devices and 16 ports matched, 510.5 fF of wiring as before, DC gain 61.791 dB at ss_hot
against 61.7907 dB with Magic's netlist, the other corners within 0.003 dB, and the layout fault
still caught by LVS.

Runs of 2026-12-25, one ngspice thread each, side by side on a shared machine, in work clones,
before on main at 614cf9a (Magic's netlist) and after with the merged one:

| Deck, corner | Magic's netlist | Merged netlist |
|---|---|---|
| `mod_dc` cut to 13 clocks, tt, 0.18 V | 177.2 s transient, 11,642 points | 140.3 s, 11,780 points; the same 14 codes, x1 at each phase 2 end within 0.16 mV |
| `bias_startup`, ss_cold, 2 ns on both ramps | 99.7 + 532.0 s, 20,210 + 115,619 points; start-up 0.1238 and 4.2585 us | 55.3 + 274.1 s, 21,045 + 118,110 points; 0.1234 and 4.2594 us |
| `bias_startup`, ss_cold, 2 ns on the 1 us ramp and 5 ns on the 100 us ramp | | 264.2 s; 4.2613 us |
| `int1_offset`, tt, samples 1 and 2 | 50 and 45 s | 24 and 27 s |
| `ota1_psrr`, tt, 2 samples | 32.2 CPU s | 13.1 CPU s |
| `ota1_settle`, tt | 45.68 ns | 39.16 ns (schematic 35.83 ns) |
| `model`, tt | 482.7 CPU s, sndr 80.00 dB | 312.6 CPU s, sndr 79.12 dB |
| `model`, ss_hot, comparator testbench of 614cf9a | sndr 78.65 dB (CI of 6d2c4c6) | sndr 77.57 dB |
| `model`, ss_hot, taps started at their levels, clock path jitter added | sndr 79.79 dB | sndr 80.10 dB, lowest mismatch draw 79.26 dB |

The merged netlist settles between Magic's netlist and the schematic. The cause is the device
model, not the merge: the kit's PSP model gives four separate 1 um fingers (w = 1u, ng = 1, the
same total junction areas) 6.41 fF of gate capacitance and 3.02 fF of gate-drain capacitance at
0.6 V, against 5.23 fF and 2.41 fF for one device of w = 4u and ng = 4, with the same drain
current (sg13_lv_nmos at L = 0.13 um, tt, AC at 100 MHz, a deck outside the project). The drawn
devices are multi-finger PCells, and the kit models a multi-finger device through its finger
count, as the schematic does, so the merged netlist is the one the model is written for. Among the
model's parameters at tt the settling time constant fell from 6.61 to 5.67 ns, the ripple gain
rose by 24% and the third-order distortion by 3%, and the sine's HD3 went from -83.8 to -82.2 dBc.
No row's verdict depends on the choice: with the comparator testbench's taps started at their
levels, the model's sndr at ss_hot reads 79.79 dB on Magic's netlist and 80.10 dB on the merged one.

With the merged netlist, `bias_startup` at tt stopped on 'timestep too small' 4.194 us into its
1 us ramp with a 5 ns ceiling there (`bias-startup-cold-wcs.md`). The deck keeps 2 ns on the 1 us
ramp and lets the 100 us ramp take 5 ns; all six runs of CI ran through that way, within 3 ns of the
figures of the CI of 6d2c4c6, and the planted start-up fault at ss_cold still gave no figure.

`mod_powerup` was left as it is: its 55 clocks after the release are the figure's search and window,
and its 10 us wait is the start-up time that the `bias_startup` row allows, so no part of it is free
of a gate.

Projected on the CI of 6d2c4c6 with the ratios above (`mod_dc` 0.79 for every whole-modulator
bench, `bias_startup` 0.42, `int1_offset` 0.54, `model` 0.65, `ota1_psrr` 0.41, the rest unchanged),
the same benches take about 28,500 CPU s against 37,600, 24% less.

## In CI with the merged extraction, model_match and the model fault

The clean-clone CI of commit 3db1b68 (2026-12-25, 8 cores, nothing else running) passed in 81
minutes (4903 s): 4211 s of spec check, 630 s of faults check with three faults, the rest tests and
OTA1's own sign-off. From its run folders (start and end of each run), against the CI of 6d2c4c6:

| Bench | Runs | CPU s, 6d2c4c6 | CPU s, 3db1b68 | Change |
|---|---|---|---|---|
| `mod_dc` | 20 | 19,560 | 15,029 | -23% |
| `bias_startup` | 6 | 4,199 | 1,867 | -56% |
| `mod_powerup` | 2 | 2,779 | 2,227 | -20% |
| `model` | 4 | 1,860 | 1,394 | -25%, with `clock_jitter` added |
| `mod_peak` | 2 | 1,728 | 1,373 | -21% |
| `int1_offset` | 30 | 1,226 | 667 | -46% |
| `mod_ramp` | 1 | 676 | 575 | -15% |
| the other benches, deck unchanged | 68 | 2,588 | 1,545 | -40% |
| Benches above | | 34,616 | 24,677 | -29% |
| `comp_quant`, new search | 64 | 2,938 | 4,755 | +62% |
| `model_match`, new | 4 | | 3,874 | |
| All | | 37,600 | 33,306 | -11% |

On the benches whose decks are the same, CI's CPU fell by 29%. `comp_quant` now searches each
threshold after a low and after a high decision (`comparator-hysteresis-tap-start.md`), 27 to 29
clocks against 20, and took 74 s a run where the earlier search took 46 s. The room went to
`model_match` and to the third fault, which left the faults check at 630 s against 590 s. A
`mod_dc` run of 78 clocks took 701 to 816 s, 9.0 to 10.5 s a clock.

CI still runs over the 60 minutes it should stay under, and the `ci-time` row in `signoff/pending`
holds the item with 81 minutes as its best figure. The whole-modulator runs (25 `mod_dc`,
`mod_peak`, `mod_ramp` and `mod_powerup` runs and 4 `model_match` runs) take about 23,100 of the
33,300 CPU s, 48 minutes on 8 cores alone. The 60 mismatch runs of `comp_quant` could return to a
single search each, since only the runs without mismatch feed the hysteresis row, and the
clock generator (74 MOS) and the three DAC drivers (30 each) carry devices beyond their job.
Neither was tried.

## Dither mode and the drawn array

The CI of 1bb99b8 added the dither capacitors and their 16 MOS to the quantizer, simulated
integrator 1's array from its merged extraction, and added the array's own sign-off, two rows
(`dither_tone`, `dither_seed`), two planted faults (the LFSR's wrong tap, the array's crossed DAC
plates) and the model bench's second mode. It ran 81 minutes (4876 s) and failed on
`comparator_offset_high` alone. The array's sign-off took 97 s of spec check, and the modulator's
faults check 758 s against 630 s. From the run folders, against the CI of 3db1b68:

| Bench | Runs | CPU s, 3db1b68 | CPU s, 1bb99b8 | Change |
|---|---|---|---|---|
| `mod_dc` | 20 | 15,029 | 13,815 | -8% |
| `comp_quant` | 64 | 4,755 | 4,129 | -13% |
| `model_match` | 4 | 3,874 | 3,821 | -1% |
| `mod_powerup` | 2 | 2,227 | 2,186 | -2% |
| `bias_startup` | 6 | 1,867 | 1,605 | -14% |
| `model` | 4 | 1,394 | 1,585 | +14%, both modes and 16-clock transfer runs |
| `mod_peak` | 2 | 1,373 | 1,390 | +1% |
| All of the spec check | | 33,306 | 31,248 | -6% |

The run folders' times are wall times of runs eight at a time, so a few percent either way is the
machine's load. The new devices did not make the whole-modulator runs slower, and the `model`
bench's second mode cost about 50 CPU s over the four corners. The `ci-time` row keeps 81 minutes
as its best figure.

## The same work on a slower machine (CI of ea2120a)

The clean-clone CI of ea2120a (2026-12-26) ran the signoff benches of 1bb99b8 unchanged (since
then only documents, plots, a Makefile comment and `benches/sine_match.py`, outside the sign-off,
had changed), and took 122 minutes: 6226 s of spec check against 3957 s,
855 s of faults check against 758 s, and 147 s of the array's spec check against 97 s. Its
exit status was 0, with the modulator SIGNOFF OPEN on `comparator_offset_high` alone. The 20 `mod_dc`
runs took 24,732 s from the writing of each deck to that of its post log, eight at a time, against
the 13,815 s of the table above for 1bb99b8 (a measure from the run folders that may differ from
this one by the post scripts' seconds); the tt run at 0 V logged 1327 s of transient analysis. ngspice ran
one thread a run, and /proc/stat showed about 1,200 s of steal against about 52,000 s of user time,
so the cause is the machine's slower cores, not the load. Past 120 minutes a run does not land, so
on such a machine CI misses that limit by 2 minutes, besides the 60 minutes of the `ci-time` row.
No fix was made here; the whole-modulator runs, about two thirds of the spec check's CPU, are where
one lies.
