# OTA1 layout

OTA1 is drawn by `layout/ota1.py` from the kit's PCells (library SG13_dev) and signed off as a
drawn block by `signoff run signoff/ota1.toml`. You build the GDS with `make layout`, which writes
`build/layout/ota1.gds`, and the picture `doc/ota1_layout.png` with `make picture`.

![OTA1 layout](../ota1_layout.png)

## How the script works

The script reads the devices, their nets and sizes from `design/ota1.sp`, so a change of width,
length or finger count in the netlist reaches the layout without an edit. Only the finger order of
each group is written in the script, one function a group, and the script stops with a message if
the fingers it draws differ from the netlist's `ng`, if a port has no label, or if two of its own
straps or trunks of different nets come closer than the metal spacing.

Each group is a row of one transistor kind, width and length. A row is made of islands, one PCell
instance each, whose fingers share their diffusion stripes, and has a dummy and a well or
substrate tap at each end. Source and drain nets are strapped on Metal2 over the active area, one
height a net, and the gates are joined by poly bars above or below the row with Metal2 on them.
Metal3 trunks, placed by hand in `wiring()`, join the rows vertically, and a few Metal4 bridges
join trunks sideways. The CMFB switches and the booster chopper are transmission gates, drawn as an
NMOS row over a PMOS row with the same islands, so each stripe meets its partner across a channel
that carries one Metal2 level a net.

## Floorplan

The rows are stacked from the top and centred, with the A half of the circuit (folda, drivea, the
p output) on the left. The block is 68.2 by 102.1 um.

| Rows, top to bottom | Devices | Arrangement |
|---|---|---|
| Current sources | XMD, XMT, XMSA, XMSB, XMBTA, XMBTB, XMB1, XMB2 | 52 fingers on ibias in pairs around each drain, mirror-symmetric about a middle well tap |
| Top chopper | XCT1 to XCT4 | One island, chop1b and chop2b fingers alternating |
| PMOS cascodes, booster pairs beside | XMPCP, XMPCN, XMPR; XMBAA, XMBBA, XMBAB, XMBBB | Islands of three fingers, P N P, replica, N P N |
| Input pair, two rows, booster mirrors beside | XM1, XM2; XMBDA, XMBLA, XMBDB, XMBLB | ABBAABBAAB over BAABBAABBA, one common centroid, dummies and taps on tail in its own well |
| Input chopper | XCI1 to XCI4 | One island, chop1 and chop2 fingers alternating |
| NMOS cascodes, booster chopper beside | XMNCP, XMNCN; XCB1N to XCB4P | Single-finger islands P N N P |
| Fold chopper | XCF1 to XCF4 | One island under the cascodes |
| Sinks, two rows | XMKA, XMKB, XMB3, XMR; XMFA, XMFB | CMFB sinks AABBBBAA over BBAAAABB with the replicas at the ends, fold sinks ABBA beside |
| CMFB switches | XS1N to XS8P | Transmission gates across a channel |
| CMFB capacitors | XCSP, XCCP, XCCN, XCSN | MIM row, plates brought down through TopMetal1 tabs and via stacks |

The output loads XCLP and XCLN (22.3 um MIMs) lie over the current sources and the PMOS cascodes.
Their bottom plates are vss and shield the outputs from the rows below. The rppd resistors XRP and
XRF stand beside the top rows in four segments each, linked so that both ends are at the top.

The finger widths, gm/ID points and the CMFB were left as the netlist has them. The fold chopper
sits right under the NMOS cascodes, and the fold and output straps of a row are kept at heights
that are not neighbours, because the fold-node wiring decides the settling time (see
`ota1-extracted-settling.md`).

## Sign-off results

These figures come from `signoff run signoff/ota1.toml` on a clean tree at commit 56e181e, on the
shared 8-core machine. The run ended SIGNOFF PASS and took 1 min 41 s.

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout decks (density and antenna rules not run) | 12.6 s |
| lvs | 73 devices and 16 ports match | 1.9 s |
| pex | 515.3 fF of wiring capacitance, all nets with the supplies, no resistance | 1.8 s |
| spec, ota1_dc_gain | 58.999 dB at ss_hot, at least 55 dB; 71.8 dB tt, 71.2 dB ss_cold, 74.7 dB ff_cold | 96.3 s |
| faults | `resistor_link_swapped.patch` caught by lvs | 3.7 s |

The same ss_hot gain on the schematic without wire loads is 59.31 dB (`signoff sim
signoff/vindsm.toml ota1_gain --corner ss_hot --schematic`, same commit).

Magic puts the following wiring capacitance on the signal nodes, from the extraction of the run
above. The first-cut schematic estimated 7 fF for each fold node and 11 fF for each output.

| Net | Extracted wiring |
|---|---|
| folda, foldb | 36.5 fF, 30.5 fF (0.9 fF between them) |
| sourcep, sourcen | 7.1 fF, 6.6 fF |
| outp, outn | 35.1 fF, 32.5 fF (2.1 fF between them) |
| gatea, gateb | 18.5 fF, 15.3 fF |
| tail | 70.2 fF |
| cmfb | 39.4 fF |

## The modulator's OTA1 rows on the extracted layout

`signoff/vindsm.toml` lists OTA1 with its layout key, so every modulator bench simulates the
extracted netlist. These single-bench runs (`signoff sim signoff/vindsm.toml BENCH --corner C`) were
made on the layout of commit e41f39e, whose GDS is the one of 56e181e. The whole `signoff run
signoff/vindsm.toml` was not run; CI runs it.

| Row | Limit | Corner | Extracted | Schematic, no wire loads |
|---|---|---|---|---|
| ota1_settling | <= 70 ns | ss_cold | 65.3 ns | 64.3 ns |
| ota1_settling | <= 70 ns | ss_hot, tt, ff_cold | 47.2 ns, 50.6 ns, 39.8 ns | not run |
| ota1_settling_hot_bcs | <= 70 ns | ss_cold at 105 C | 36.9 ns | 31.0 ns |
| ota1_phase_margin | >= 60 deg | ff_cold, ss_hot, tt | 86.9, 90.0, 88.4 deg | not run |
| ota1_cm_phase_margin | >= 45 deg | ff_cold, ss_hot, tt | 87.5, 87.9, 87.7 deg | not run |
| ota1_noise | <= 1.2e-10 V2 | ss_hot, tt | 8.02e-11, 6.60e-11 V2 | not run |

The nominal sample of `int1_offset` at tt (`--samples 0`) gives 0.070 %FS on the extracted layout
and 0.214 %FS on the schematic; the 30 mismatch samples and `ota1_psrr`'s samples were not run
here.
