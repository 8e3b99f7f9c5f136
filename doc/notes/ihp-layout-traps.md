# IHP SG13G2: traps met while drawing OTA1

Each of these stopped `layout/ota1.py`, its DRC or its LVS once; the script now avoids them.

| Trap | What the kit does | What the script does |
|---|---|---|
| ntap1 draws nBuLay | The tap's nBuLay must keep 1.5 um from the next one (NBL.b), which 1.2 um between two PMOS rows did not | Rows side by side keep 2.1 um between their taps |
| pSD notch | PMOS PCells 0.4 um apart leave a pSD gap under 0.31 um (pSD.b) | One pSD box covers the islands between two taps |
| via_stack pads | A stack through Metal3 and Metal4 draws pads under the minimum area (M4.d) | A 0.4 um Metal4 pad goes on every capacitor stack |
| via_stack parameters | Column and row counts given as strings crash the PCell | They are given as integers |
| rppd spacing | Segments 1.2 um apart break SalBlock (Sal.b) and EXTBlock (EXTB.b) spacing | Segments stand 1.4 um apart |
| Latch-up | A 52 um PMOS row with taps only at its ends leaves P+ more than 20 um from a tie (LU.a) | The current-source row has a tap in its middle |
| TopMetal1 tab | A tab that only abuts the PCell's top plate was not joined to it, and LVS found the load capacitors' top plates open | Tabs overlap the plate by about 1 um |
| Wire loads | `cparasitic` lines in the schematic are ideal elements, so LVS refuses the netlist | The drawn OTA1 has none; Magic gives its loads |

*Source: DRC and LVS of `signoff run signoff/ota1.toml --only drc,lvs` during the layout work,
before commit 56e181e.*
