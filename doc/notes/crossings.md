# Crossings of the supply, temperature and passive ranges

Each block's shortest bench is run once at the three crossings that the specification's ranges
allow beyond the four corners of CI. These are ss at 1.08 V and -40 C with wcs passives
(`ss_cold_wcs`), ff at 1.08 V and 105 C with typical passives (`ff_hot_low`), and ff at 1.32 V and
-40 C with wcs passives (`ff_wcs`). `make crossings` runs `benches/crossings.py`, which adds the
three corners to a copy of the modulator's configuration in build/crossings/ and runs each bench
there with `signoff sim`. You can name benches on its command line to run only those. The copy
leaves out the rows that move a corner's temperature, because with `--corner` they would rerun
each crossing at 105 C or -40 C. OTA1 is its extracted layout in these runs, as in CI.

| Bench | Row | Worst figure | Where | Limit | Result |
|---|---|---|---|---|---|
| ota1_settle | ota1_settling | 61.7 ns | ss_cold_wcs | at most 70 ns | met |
| ota1_gain | ota1_dc_gain | 59.2 dB | ff_hot_low | at least 55 dB | met |
| ota1_loop | ota1_phase_margin | 87.9 deg | ff_hot_low | at least 60 deg | met |
| ota1_loop | ota1_cm_phase_margin | 87.6 deg | ff_wcs | at least 45 deg | met |
| ota1_noise | ota1_noise | 8.7e-11 V² | ff_hot_low | at most 1.2e-10 V² | met (estimate) |
| ota2_loop | ota2_phase_margin | 85.5 deg | ff_wcs | at least 60 deg | met |
| ota2_loop | ota2_cm_phase_margin | 80.7 deg | ff_wcs | at least 45 deg | met |
| bias_startup | bias_startup | 4.41 µs, 0.90 µs | ss_cold_wcs, ff_hot_low | at most 10 µs | met |
| bias_startup | bias_startup | none | ff_wcs | at most 10 µs | met with a 2 ns step ceiling: 2.79 µs (one run of the bench's deck outside CI); with 5 ns it stopped on 'timestep too small' on xbias.vn at 30.0 µs of the 100 µs ramp; with OTA1's merged netlist and 5 ns on both ramps it ran through, 2.796 µs (`bias-startup-cold-wcs.md`) |
| comp_decide | comparator_decision | 2.28 ns | ss_cold_wcs | at most 3 ns | met |
| quant_levels | thresholds | -0.3875, ±0.0025, 0.3875 V | ss_cold_wcs | ±0.35 to ±0.45 V, ±0.02 V | met |
| quant_levels | quantizer_top_plate | -0.010 V | ff_wcs | at least -0.1 V | met |
| clk_edges | clock_edges, clock_gap | 0.40 ns, 3.33 ns | ss_cold_wcs | at most 0.5 ns, at least 2 ns | met |
| dacdrv_timing | dac_overlap | 0 ns | all | at most 0 ns | met |
| chop_timing | chopper rows | 0 ns overlap, 390.6 ns, 1.54 ns delay | ss_cold_wcs | as in CI | met |

The bias degenerates on rsil since commit 4ae77e1 (first made in working commit a3558d8, which did
not land), and every bench that holds the bias was run
again then. The settling time at `ss_cold_wcs` fell from 107.6 ns to 61.7 ns, and the gain at
`ff_hot_low`, which had 0.04 dB of margin on the rppd bias, rose from 55.04 dB to 59.2 dB because
the bias gives less current there (`ota1-settling-cold-wcs.md`). The start-up stop that the first
record found at `ss_cold_wcs` did not recur on reruns of its commit. Both cases at that crossing
are now rows of the project, `ota1_settling_cold_wcs` and `bias_startup_cold_wcs`, which run at
every sign-off. The same stop now comes at `ff_wcs` with the rsil bias, where the circuit is
quasi-static just before it (`bias-startup-cold-wcs.md`), and it stands in `signoff/pending`.

The other benches hold no bias, so their figures are those of the first record.

*Source: OTA1 extracted, the other blocks from their schematics. The OTA, bias and OTA2 rows come
from `benches/crossings.py ota1_settle ota1_gain ota1_loop ota1_noise ota2_loop bias_startup` on
working commit c072802, 2026-12-24. The comparator, quantizer, clock, DAC driver and divider rows come from
`make crossings` on commits 535c327 and 6058c43, 2026-12-23 and 2026-12-24. Working commits named here did not land; their circuits and benches are those of commit 4ae77e1.*
