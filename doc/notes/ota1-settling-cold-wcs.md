# ota1: slewing past 70 ns at ss, -40 C with wcs passives

At the crossing of ss transistors, 1.08 V, -40 C and wcs passives, `ota1_settle` gave 107.6 ns
against the 70 ns of `ota1_settling`, on the extracted OTA1. The bias cell then gave ibias1 only
6.23 uA, against 10.33 uA at tt and 7.89 uA at ss_cold.

## Cause

The miss is large-signal. When the DAC closes, the summing nodes step by 229 mV and the input pair
switches fully, and it stays switched for about 50 ns while x1 slews at 7.3 V/us. At 6.23 uA the
tail carries about 44 uA and each sink about 31 uA, so in the side that takes the whole tail the
fold node (foldb) is pushed up to 0.93 V, next to the tail at 0.94 V, and that side's booster
drives its cascode gate (gaten) down to 0 V. The fold node takes until about 75 ns after the DAC
closes to return. The booster output takes until 85 ns to recover, and meanwhile x1 overshoots by
12.6 mV (4% of the 0.30 V step) at 82 ns. The ringing that follows keeps the error above 0.1% until
107.6 ns.

The slewing and the booster recovery both scale with the bias current. With R1 shortened in the
same run (rppd, 48 um and 40 um), ibias1 at the crossing rose to 8.75 uA and 10.9 uA, and the
settling time fell to 60.1 ns and 45.0 ns.

The output common mode of 0.645 V in the crossings record is not a cause. The bench's operating
point starts it at 0.685 V, the CMFB brings it to 0.632 V by the step, and it dropped to 0.534 V
during the slewing, because only one side of the fold then sinks current.

The beta multiplier runs near weak inversion, so its current rises with absolute temperature and
falls as its resistor grows. On rppd, ibias1 spanned 6.23 uA (ss, -40 C, wcs) to 13.63 uA (ss,
105 C, bcs). A plain cut of R1 cannot give the cold crossing its current, because the same cut
gives the hot corners more. With R1 at 48 um of rppd, ff at 1.08 V and 105 C had 18.4 uA, and
`ota1_gain` there fell to 33.3 dB against 55 dB.

## Fix

R1 is now ten rsil segments of 0.5 x 112 um (15.3 kOhm at tt) in place of 64 um of rppd. The
+3100 ppm/K of rsil cancels most of the core's rise with temperature, so ibias1 is now nearly flat
over temperature and its spread narrows to the table below. OTA1's own sizes are unchanged.

| Corner | ibias1 on rppd (uA) | ibias1 on rsil (uA) |
|---|---|---|
| tt | 10.33 | 11.32 |
| ss_cold | 7.89 | 12.03 |
| ss_hot | 10.74 | 8.94 |
| ff_cold | 10.26 | 15.39 |
| ss, 1.08 V, -40 C, wcs | 6.23 | 8.54 |
| ff, 1.08 V, 105 C, typical | 13.12 | 11.38 |
| ff, 1.32 V, -40 C, wcs | 8.18 | 11.08 |
| ss, 1.08 V, 105 C, bcs | 13.63 | 12.38 |

The settling time at the cold crossing is now 61.7 ns. ss_hot becomes the slowest CI corner at
58.5 ns, up from 46.2 ns, because its current fell from 10.74 to 8.94 uA. The supply current of the
bias with both OTAs at tt rises from 120.0 to 130.9 uA, which adds about 13 uW to the modulator.
At the cold corners the rise is larger. The whole modulator took 0.268 mW at ss_cold and
0.444 mW at ff_cold on the rsil bias, in `signoff sim signoff/vindsm.toml mod_dc` at those two
corners, where all five levels met every row. On rppd the CI run of commit ef4855f gave 0.185 mW and
0.309 mW. The power row allows 0.6 mW.

OTA2 shares the bias. Its phase margin is now worst at ss_cold with 77.2 deg, where the CI run of
commit ef4855f gave 82.8 deg at ff_cold on the rppd bias, against the 60 deg of `ota2_phase_margin`.

ff_cold at 15.39 uA of ibias1 and 7.69 uA of ibias2 now sits close to the top of the live band
that `bias_startup` checks (16 uA and 8 uA).

*Source of the figures: extracted OTA1 and schematics of the other blocks. The 107.6 ns and its
waveforms come from `signoff sim signoff/vindsm.toml ota1_settle --corner ss_hot --at temp=-40` at
commit 7704bc3, and from reruns of that run's deck with more nodes saved and with R1 at 48 um and
40 um. The ibias1 values come from the operating point of the `bias_startup` deck of the same runs,
with each bias netlist, at each corner. The figures after the fix come from `signoff sim
signoff/vindsm.toml ota1_settle ota1_gain ota1_loop ota1_noise bias_startup` on working commit 9f60459,
`signoff sim signoff/vindsm.toml ota2_loop` on working commit dd65c93 gave the OTA2 margins, and the
46.2 ns at ss_hot comes from a rerun of the ss_hot deck with the rppd bias, and the modulator's
power at ss_cold and ff_cold from `mod_dc` on working commit a3558d8's bias (extracted OTA1). The 33.3 dB comes
from a rerun of the `ota1_gain` deck at ff, 1.08 V, 105 C with R1 at 48 um of rppd. Working commits named here did not land; their circuits and benches are those of commit 4ae77e1.*
