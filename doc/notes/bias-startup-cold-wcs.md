# bias: start-up runs that stop on 'timestep too small'

The crossings record of commit 6058c43 has `bias_startup` stopping on 'timestep too small' at node
xbias.vn, 50.9 us into the 100 us supply ramp, at ss, 1.08 V, -40 C with wcs passives. That run
gave no start-up figure at the crossing.

## Reruns

The same deck was run again at that crossing, and none of the runs stopped.

| Commit | OTA1 | Live ibias1 | 1 us ramp | 100 us ramp |
|---|---|---|---|---|
| 7704bc3 | extracted | 6.23 uA | 0.274 us | 4.535 us |
| 6058c43 | extracted | 6.23 uA | 0.274 us | 4.535 us |
| 6058c43 | schematic | 6.23 uA | 0.275 us | 4.536 us |

The same rerun at 7704bc3 gave 0.82 us at ff, 1.08 V, 105 C and 2.97 us at ff, 1.32 V, -40 C with
wcs passives, where the record has 0.45 us or less. The deck has not changed since commit e71177d,
so the recorded run used other netlists or another deck than those that the named commit gives
today, and the repository does not tell which. The state of the circuit just before the stop
therefore cannot be shown. A rerun with the 10 GOhm operating-point shunts kept through the
transient, a known cause of this stop at ss_cold, was started and ended before its ramp finished,
so it proves nothing either way.

## Stop at ff, 1.32 V, -40 C with wcs passives

With the rsil bias, the crossing of ff, 1.32 V, -40 C and wcs passives now stops in the same way:
'timestep too small' at node xbias.vn, 30.0 us into the 100 us ramp (vdd at 0.396 V). The 1 us
ramp there starts in 0.078 us, and the rppd bias ran both ramps at that crossing.

A rerun of that deck with the bias and OTA nodes saved shows the circuit quasi-static up to the
stop. At 30.015 us the core is live (vn 0.225 V, vp 0.028 V), the start-up gate x is at 27 uV, so
the pull-down is off, ibias1 carries 1.50 uA and rises with the supply, and OTA1's outputs sit at
0.14 V. Over the last microsecond before the stop no saved node moved faster than 0.43 mV/us
(xota1.cmfb), and the simulator was taking its largest allowed step of 5 ns. The clock phases there
swing only to the 0.396 V supply. The stop is therefore taken for an artefact of the simulator, which
was not shown inside ngspice.

### Three settings tried (2026-12-24)

The deck that `signoff sim build/crossings/vindsm.toml bias_startup --corner ff_wcs` wrote on commit
0c0aa9d stopped as before (30.0153 us, time step 6.25e-21 s, node xbias.vn). Copies of it were run
with one change each, one ngspice thread a run, the circuit unchanged:

| Change in the deck | 100 us ramp |
|---|---|
| 1 TOhm from every node to ground through the transients (`rshunt=1e12`, as the modulator decks) | stopped at 30.0153 us, the same time point |
| trtol 1 in place of the default 7 through the transients | stopped at 30.0153 us, the same time point |
| internal step of the 100 us ramp held under 2 ns in place of 5 ns | ran through: start-up in 2.79 us, ibias1 settled at 11.08 uA |

The first two stop at the same time point to the digits printed, so neither the node shunts nor
the truncation tolerance bear on it: the stop follows the sequence of time points that the 5 ns
ceiling gives, which fits a Newton step that runs away from one predicted point rather than a
change in the circuit. The run with the 2 ns ceiling took about 12 minutes, where a `bias_startup` run
of the CI of commit c52c798 took 9.4 minutes on average (about 1,700 CPU s more over the six
`bias_startup` runs and four fault runs of a CI run).

## Fix

`benches/bias_startup.sp` holds the internal step of the 100 us ramp under 2 ns (the 1 us ramp keeps
5 ns). The crossing is not a row: a row's `at` sets deck parameters and not the process or passive
corner, and no corner of the sign-off has ff transistors with wcs passives, so the figure above
stands in `doc/notes/crossings.md`.

## Stop at tt with OTA1's merged netlist

With OTA1 simulated from its extraction with the fingers merged (`ci-run-time.md`) and 5 ns on both ramps,
`bias_startup` at tt stopped on 'timestep too small' at node xbias.vn 4.194 us into the 1 us ramp.
The last accepted time point was exactly the start of a phase 2 edge (4194.1625 ns), and xbias.vn
sat at 0.305 V, moving by under 10 nV over the 12 points before it. A copy of the deck cut to 8 us
(one ngspice thread, 2026-12-25) stopped at the same time point with `itl4=50`, `itl4=100`,
`gmin=1e-15`, trtol 1, `reltol=1e-3`, `vntol=1e-5`, `abstol=1e-11`, KLU or trapezoidal integration,
none of which changed its 4247 time points, and ran through with the internal step under 4, 3 or
2 ns (start-up 0.127, 0.127, 0.126 us). With 2 ns on the 1 us ramp and 5 ns on the 100 us ramp the
six sign-off runs, the planted fault at ss_cold and (with 5 ns on both ramps) the ff_wcs crossing
ran through on that netlist, which the sign-off now simulates, so the deck holds those two ceilings.

## Current state

With the rsil bias (`ota1-settling-cold-wcs.md`) the crossing starts in 4.41 us after the 100 us
ramp and 0.20 us after the 1 us ramp, with 8.54 uA of live ibias1. The row `bias_startup_cold_wcs`
(the ss_hot corner moved to -40 C) now checks start-up at this crossing in every sign-off run, so
a stop there fails a row.

*Source of the figures: `signoff sim signoff/vindsm.toml bias_startup --corner ss_hot --at
temp=-40` at commit 7704bc3, the same command with and without `--schematic` on an export of commit
6058c43, and `benches/crossings.py bias_startup` at 7704bc3 for the ff crossings. The figures with
the rsil bias come from `signoff sim signoff/vindsm.toml ota1_settle ota1_gain ota1_loop ota1_noise
bias_startup` on working commit 9f60459, and the ff_wcs stop from `benches/crossings.py
bias_startup` on working commit c072802 and a rerun of its deck with more nodes saved. OTA1 is extracted unless the table says otherwise, and the other
blocks are schematics. Working commits named here did not land; their circuits and benches are those of commit 4ae77e1.*
