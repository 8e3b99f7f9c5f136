# vindsm: dc_tracking missed at vin = 0.18 V after the chopper

With the chopper-stabilised OTA1, the `mod_dc` bench at tt and a DC input of 0.18 V gives a
tracking error over the 0.5 %FS of `dc_tracking`. The miss is there on the schematic too, so it
does not come from the layout.

| Netlist of OTA1 | Mean code in volts | Tracking error | Limit |
|---|---|---|---|
| Schematic, no wire loads | 0.18452 V | 0.753 %FS | 0.5 %FS |
| Extracted layout | 0.18308 V | 0.513 %FS | 0.5 %FS |

Before the chopper, the worst figure of the row was 0.064 %FS (README results, schematic, CI run of
commit cc0589a). The cause has not been found yet. The other corners and DC inputs of the row were
not run, and the row stays failing until the cause is found and fixed in the circuit.

*Source of the figures: `signoff sim signoff/vindsm.toml mod_dc --corner tt --at vin=0.18`, with
and without `--schematic`, on commit c3b9602 (16 + 128 clocks, tt).*
