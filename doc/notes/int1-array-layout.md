# Integrator 1 capacitor array layout

Integrator 1's six 333 fF sampling and DAC units, its two 2 pF integrating capacitors and all
their switches form the leaf cell `int1_array` (`design/int1_array.sp`). Integrator 1 keeps OTA1
and instantiates the array, so its pins and every deck are as before. The input transmission gates
are written out as NMOS and PMOS devices, so the cell holds no subcircuit of the project.

`layout/int1_array.py` draws the cell from the kit's PCells with the row, strap and trunk code of
`layout/ota1.py`, and reads every size from the netlist. You build it with `make layout`, which
writes `build/layout/int1_array.gds` next to OTA1's, and its picture with `make picture`.

![Integrator 1 array layout](../int1_array_layout.png)

## Floorplan

The cell is 201.2 by 86.5 um. The p half is drawn on the left and the n half on the right, each
as the mirror of the other about the middle of the unit array.

| Part | Place | Contents |
|---|---|---|
| Unit array | Middle, 85.1 by 75.1 um | Six units in two rows of three inside a ring of 14 dummy units, 2.7 um between MIM edges, an 11 um channel between the two inner rows |
| Switch column, each half | Between the array and the integrating capacitor | Top-plate reset and transfer row over the channel, the PMOS DAC row above it, the NMOS DAC row and the input transmission gates below |
| Integrating capacitor, each half | Outer edge | 36.5 um MIM, both plates brought out on the side of the switches |
| Bridges | Below the array | Metal4 links of refn, refp, vss, vdd, p1, p2, p1d and p1db between the halves |

Every unit brings both plates into the channel, the top plate on a TopMetal1 tab and the bottom
plate on a Metal5 tab, each to a via stack down to a Metal2 strap of its own height. The straps run
to the side of their half, where Metal3 trunks take them to the switch rows. A vss strap runs
between every two plate straps (see `int1-array-strap-coupling.md`). The dummies' plates are tied
together and form a Metal5 ring on vss, which also ties the shields at both ends.

## Matching

The inner rows hold P0 N1 P2 over N2 P1 N0. Each p unit sits point-symmetric to its n partner about
the centre of the array, so each DWA element (its p and n unit together) has its centroid at the
centre, and the three elements match under a gradient in any direction. Each half's three units
have their centroid on the vertical centre line, 1/6 of a unit pitch above (p) or below (n) the
centre. Every unit has a unit or a dummy on each side at 2.7 um, and its tabs and straps are the
point mirror of its partner's.

The extraction of commit bb6cfe7 gives these couplings onto the top plates. A unit's own
bottom-to-top parasitic adds to that unit, and the coupling to the other side's top plate works
against it.

| Element | Own top plate, p / n | Other side's top plate, p / n |
|---|---|---|
| 0 | 1.58 / 1.64 fF | 0.06 / 0.06 fF |
| 1 | 1.24 / 1.28 fF | 0.16 / 0.16 fF |
| 2 | 1.88 / 1.84 fF | 0.11 / 0.11 fF |

The spread between elements is 0.64 fF, 0.19% of a unit, and a p unit and its partner differ by
0.06 fF at most. The spread follows the number of same-side top-plate tabs that each bottom-plate
strap passes under on its way out of the channel (one for element 0, none for element 1, two for
element 2), about 0.3 fF a crossing. The DWA shapes this mismatch, and `int1_transfer` rotates the
elements so that it does not read as distortion (`integrator1-transfer.md`).

## Extracted capacitance

Magic puts 559.9 fF of wiring on the cell (`signoff run signoff/int1_array.toml`, commit bb6cfe7).
The schematic of integrator 1 had estimated 22 fF on each bottom plate, 106 fF on each output
(5% of the integrating capacitor's bottom plate) and 4 fF on each top plate. Those estimates left
the schematic, because the extraction now gives them. The loads of the wiring between OTA1 and the
array and from the DAC drivers stay in `design/integrator1.sp`, with x1p and x1n at 6 fF for the
wire alone.

| Net | Extracted | Estimate before |
|---|---|---|
| topp, topn | 33.3 fF each, 22.9 fF of it to vss | 4 fF |
| botp0 to botp2 | 19.9, 27.4, 34.0 fF | 22 fF |
| botn0 to botn2 | 18.9, 26.6, 32.0 fF | 22 fF |
| x1p, x1n | 17.7 fF, 14.4 fF of it to vss | 106 fF |
| sump, sumn | 12.6 fF | in OTA1's wiring |

The integrating capacitors' bottom plates are on Metal5, far from the substrate, so they carry
14 fF and not the 100 fF that 5% of the MIM would give.

Magic's netlist has 54 MOS, 12 of them tied dummies, and `make merged` merges it to 28 MOS as for
OTA1, which is what `signoff/vindsm.toml` and `signoff/int1_array.toml` simulate.

## Sign-off

`signoff run signoff/int1_array.toml -j 1` at commit f4f4c18 ended SIGNOFF PASS (its GDS is the
one of commit bb6cfe7).

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout decks (density and antenna rules not run) |
| lvs | 36 devices and 26 ports match |
| pex | 559.9 fF of wiring, no resistance |
| spec, int1_transfer_error | 20 values from -0.022 to +0.037 %FS, worst +0.037 %FS at ff_cold and vin = 0.4 V, limit +-0.5 %FS; 608 s on one core |
| faults | `dac_plates_crossed.patch` caught by lvs |

`int1_transfer_error` is integrator 1's error at its input over 12 clocks at the five DC levels of
`benches/int1_transfer.sp`, with the array extracted and OTA1 as its schematic. It is held to the
0.5 %FS of `dc_tracking`, because integrator 1's error adds to the input. At tt the extracted array
gives -0.007, +0.092, +0.048, +0.132 and +0.103 mV from -0.4 to +0.4 V. The earlier schematic, with
the estimated loads and the 8-clock deck, gave -0.773 to -0.649 mV (`integrator1-transfer.md`).

## Figures of the modulator

These are single-bench runs (`signoff sim signoff/vindsm.toml BENCH --corner tt -j 1`, `mod_dc`
with `--at vin=0.3`), two at a time on the shared machine. The drawn column is the tree of commit
bb6cfe7, where every bench simulates the extracted array, and the before column is a clean clone
of main at efd4672 with integrator 1 as its schematic. OTA1 is extracted in both. The `mod_dc` CPU
is ngspice's transient analysis time, and the `int1_offset` time is the wall time of its 30 runs
on one core.

| Run | Figure | Drawn | Before |
|---|---|---|---|
| `mod_dc`, tt, vin = 0.3 V | track_err_pct | 0.1015 %FS | 0.1061 %FS |
| | swing1_v, swing2_v | 0.1777 V, 0.1620 V | 0.1739 V, 0.1581 V |
| | power_mw | 0.2985 mW | 0.2960 mW |
| | dac_errors | 0 | 0 |
| | transient CPU | 592.0 s, 64781 points | 596.0 s, 64235 points |
| `int1_offset`, tt, 30 samples | offset_pct, mean and 3 sigma | -0.120 %FS, 0.034 %FS | -0.117 %FS, 0.048 %FS |
| | mean - 3 sigma, limit -0.5 %FS | -0.154 %FS | -0.166 %FS |
| | one core, all samples | 682 s | 676 s |

The extracted array costs no more time than the schematic it replaces, because the merged netlist
has the schematic's 28 MOS and device evaluation is most of the time. The new configuration adds
its own run to CI, about 610 CPU s for the 20 transfer runs and 20 s for DRC, LVS and the fault.
The rotating `int1_transfer` deck runs 16 clocks in place of 12, so the model bench's six runs of
it take about a third longer at each corner.

The model bench at tt (`signoff sim signoff/vindsm.toml model --corner tt -j 1`), with both drawn
blocks extracted and the rotating deck, gave `sndr_db` 80.03 dB, HD2 -106.6 dBc, HD3 -83.2 dBc,
`sndr_ripple_db` 79.74 dB and `overload_free_dbfs` -1.1 dBFS. The other corners and `model_match`
were not run.
