# Integrator 1: the wrong-way kick at each charge transfer

At the start of each phase 2 the DAC switches move the bottom plates of the sampling capacitors by
up to 0.3 V in well under 1 ns. The step reaches the summing nodes through the sampling
capacitors before OTA1 can answer, and the integrating capacitors carry the summing nodes' jump
straight to x1, so x1 first moves the wrong way. With the first-cut OTA1 this kick reached 0.23 V
and set `int1_swing` at 0.389 V, 11 mV under the 0.4 V limit (review finding FC-5).

## Fix

The chopper-stabilised OTA1 carries 0.75 pF on each output, set for its noise bandwidth, and a
pair with nearly twice the first cut's gm. The load holds x1 back while the pair takes over the
summing nodes, and the kick shrank. On the extracted OTA1 at tt the whole modulator gives the
swings below (`mod_dc`, 16 + 128 clocks). The other corners are in the README's results table
from CI.

| DC input | swing1_v | swing2_v |
|---|---|---|
| -0.3 V | 0.196 | 0.165 |
| -0.25 V | 0.213 | 0.175 |
| -0.21 V | 0.298 | 0.257 |
| -0.137 V | 0.216 | 0.155 |
| 0 V | 0.201 | 0.136 |
| 0.1 V | 0.209 | 0.146 |
| 0.18 V | 0.280 | 0.249 |
| 0.3 V | 0.198 | 0.170 |

The worst of these is 0.298 V, 0.102 V under the limit. A ninth level, 0.247 V, stopped on
'timestep too small' after 77 clocks and gave no figure.

A current limiter in the DAC references, bypassed by p2late, was also drafted. It held x1 under
0.22 V at tt and ss_hot, but it slows the charge transfer, and the extracted OTA1 keeps only 1.5 ns
of settling margin at ss_cold, so it was not taken.

*Source: the extracted OTA1, `signoff sim signoff/vindsm.toml mod_dc --corner tt` on commits
5e2fcf7 (the five levels of the rows; -0.21 V with the 1 TOhm shunt of the note 'mod_dc:
timestep too small with the extracted OTA1') and 5fd5e40 (the four levels between them, the
shunt in the deck), all at reltol 1e-3 and trtol 7, in work folders on
2026-12-23 and 2026-12-24.*
