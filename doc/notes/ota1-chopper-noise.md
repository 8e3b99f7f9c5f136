# OTA1: flicker noise and offset removed by chopping

The first-cut OTA1 gave 1.1e-9 V² of flicker noise in the 20 kHz band at tt, referred to the
modulator input, and 1.5e-10 V² of sampled white noise (the `ota1_noise` bench on that netlist).
Its flicker corner sat near 0.5 MHz, so the flicker alone capped the SNR near 75 dB at -6 dBFS.
Its input offset sigma was 1.6 mV, which the untrimmed tracking limit of 0.5 %FS cannot absorb.

## Fix

OTA1 is chopped at fs/2. Choppers sit at the input (between the summing nodes and the pair gates),
at the fold nodes (between the pair and sink drains and the NMOS cascode sources), at the top
nodes (between the PMOS sources and the PMOS cascodes) and at the booster outputs. The divider
`chopgen` toggles once a clock. Correlated double sampling was not used because it folds the white
noise a second time, and after chopping the white floor is most of OTA1's share.

The white floor was lowered by giving the pair more gm than the devices that load the fold nodes
(pair 35 µA a side at gm/ID 19, sinks at gm/ID 12 on L 2 µm) and by a 0.75 pF load on each output,
which limits the closed-loop bandwidth that the white noise is sampled over to what the 70 ns
settling row needs.

## Failures on the way

- With the boosters outside the choppers, their flicker reached the summing nodes through the
  conductance of the fold nodes: 1.6e-10 V² in band at ss_hot, more than the whole budget. Each
  booster now senses its own fold node before the chopper, and its output is chopped onto the
  cascode gate that this fold node feeds.
- The input chopper at 6 µm gave 60% of the pair's white noise at ss_hot. It is 14 µm wide now.
- A 1 pF load slewed past 70 ns at ss_cold (72.3 ns) and 0.5 pF gave 1.2e-10 V² at ss_hot. The
  load is 0.75 pF.

## Figures

From `signoff sim signoff/vindsm.toml ota1_noise` at each corner, schematic, in work folders on
2026-12-23 during the design (CI figures are in the README): total 6.4e-11 V² at tt, 6.0e-11 at
ss_cold, 7.8e-11 at ss_hot and 5.5e-11 at ff_cold against the 1.2e-10 V² row. The same bench gives
4.9e-10 V² of flicker at tt for this OTA without chopping, which shows how much the choppers carry.
The figures are an estimate: ngspice has no periodic noise analysis, so the bench runs .noise in
the integrating-phase network and sums each device's density at the odd multiples of fs/2 when it
sits between the choppers, or over the band and at the multiples of fs when it does not.
