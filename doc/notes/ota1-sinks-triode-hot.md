# OTA1: sinks in triode at ss, 105 C with bcs passives

With the sinks of the chopped OTA1 at gm/ID 8 (L 2 µm), `ota1_gain` gave 52.4 to 53.0 dB for the
hot-bcs row (ss, 1.08 V, 105 C, bcs passives) against 55 dB. The operating point there showed the
sinks at Vds 0.26 V with a saturation voltage of 0.33 V (gm/gds near 4), because the beta
multiplier gives about 35% more current at that crossing and mobility is low. The top sources also
sat at 0.13 V against 0.15 V of saturation voltage.

## Fix

The sinks run at gm/ID 12 (24 µm of the 28.5 µm on the CMFB node), and the PMOS cascode reference
resistor rose from 20 to 29 kOhm, which gives the tops about 0.18 V at tt. The hot-bcs gain is then
56.4 dB and ss_hot 59.2 dB. Putting most of the sink current on the CMFB node also holds the output
common mode within 10 mV from -40 to 105 C, where the first split let it drift by 40 mV.

*Source: the schematic, `signoff sim signoff/vindsm.toml ota1_gain` at ss_cold (which also runs the
hot-bcs row) and ss_hot, in work folders on 2026-12-23 during the design.*
