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
LEVELS

A current limiter in the DAC references, bypassed by p2late, was also drafted. It held x1 under
0.22 V at tt and ss_hot, but it slows the charge transfer, and the extracted OTA1 keeps only 1.5 ns
of settling margin at ss_cold, so it was not taken.

*Source: the extracted OTA1, `signoff sim signoff/vindsm.toml mod_dc --corner tt` on commits
5a67fbd (the five levels of the rows, -0.21 V with the shunt of
`modulator-timestep-extracted.md`) and CHECKCOMMIT (the levels between them), in work folders on
2026-12-23 and 2026-12-24.*
