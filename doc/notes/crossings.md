# Crossings of the supply, temperature and passive ranges

Each block's shortest bench was run once at the three crossings that the specification's ranges
allow beyond the four corners of CI. These are ss at 1.08 V and -40 C with wcs passives
(`ss_cold_wcs`), ff at 1.08 V and 105 C with typical passives (`ff_hot_low`), and ff at 1.32 V and
-40 C with wcs passives (`ff_wcs`). `make crossings` runs `benches/crossings.py`, which adds the
three corners to a copy of the modulator's configuration in build/crossings/ and runs each bench
there with `signoff sim`. OTA1 is its extracted layout in these runs, as in CI.

| Bench | Row | Worst figure | Where | Limit | Result |
|---|---|---|---|---|---|
| ota1_gain | ota1_dc_gain | 55.04 dB | ff_hot_low | at least 55 dB | met, 0.04 dB margin |
| ota1_settle | ota1_settling | 107.6 ns | ss_cold_wcs | at most 70 ns | missed |
| ota1_settle | ota1_settling | 55.2 ns | ff_wcs | at most 70 ns | met |
| ota1_loop | ota1_phase_margin | 88.1 deg | ff_wcs | at least 60 deg | met |
| ota1_loop | ota1_cm_phase_margin | 87.5 deg | ff_wcs | at least 45 deg | met |
| ota1_noise | ota1_noise | 8.9e-11 V² | ff_hot_low | at most 1.2e-10 V² | met (estimate) |
| ota2_loop | ota2_phase_margin | 85.2 deg | ff_wcs | at least 60 deg | met |
| ota2_loop | ota2_cm_phase_margin | 80.6 deg | ff_wcs | at least 45 deg | met |
| bias_startup | bias_startup | none | ss_cold_wcs | at most 10 µs | stopped: 'timestep too small' on xbias.vn at 50.9 µs of the 100 µs ramp |
| bias_startup | bias_startup | 0.45 µs or less | ff_hot_low, ff_wcs | at most 10 µs | met |
| comp_decide | comparator_decision | 2.28 ns | ss_cold_wcs | at most 3 ns | met |
| quant_levels | thresholds | -0.3875, ±0.0025, 0.3875 V | ss_cold_wcs | ±0.35 to ±0.45 V, ±0.02 V | met |
| quant_levels | quantizer_top_plate | -0.010 V | ff_wcs | at least -0.1 V | met |
| clk_edges | clock_edges, clock_gap | 0.40 ns, 3.33 ns | ss_cold_wcs | at most 0.5 ns, at least 2 ns | met |
| dacdrv_timing | dac_overlap | 0 ns | all | at most 0 ns | met |
| chop_timing | chopper rows | 0 ns overlap, 390.6 ns, 1.54 ns delay | ss_cold_wcs | as in CI | met |

At `ss_cold_wcs` the beta multiplier gives its least current, and OTA1's output common mode sat at
0.645 V in the settling run. Neither of the two failures there was mended. Both stand in
`signoff/pending` as crossing items. The gain at `ff_hot_low` meets its limit by 0.04 dB, so a
change of OTA1's sinks or tops must be checked there.

*Source: `make crossings` on commits 535c327 (gain, loop, noise, OTA2, comparator, DAC driver,
divider) and 6058c43 (settling, bias, quantizer, clocks), 2026-12-23 and 2026-12-24, extracted
OTA1 and schematics of the other blocks.*
