# Dither mode

With `dither_en` high, the quantizer adds a pseudo-random ±100 mV to y, its differential input on
the scale whose thresholds are -0.4, 0 and +0.4 V. The dither breaks up the loop's own tones at
and below the test level and the idle tones at DC (design review finding MR-3). It is a static
mode. Tie the pin to `vdd` or `vss`, and change it only with the modulator in reset if the code
must stay undisturbed.

## Circuit

Each adder top plate (`top_p`, `top_n` in `design/quantizer.sp`) carries one more cap_cmim,
XCDP and XCDN, 3.235 µm square (16.2 fF, a sixth of the 97.3 fF u unit). Their bottom plates sit
at vcm in phase 2. In phase 1 they go to opposite references, so the differential step on the
bottom plates is refp - refn = 0.6 V, which is 0.6 V × 16.2 / 97.3 = 0.100 V at y. The amplitude
follows the references as full scale and the ladder's thresholds do, and the top-plate load does
not enter it.

| Mode | Phase 2 | Phase 1, d = 1 | Phase 1, d = 0 |
|---|---|---|---|
| `dither_en` high | both at vcm | p side to refp, n side to refn (y up) | p side to refn, n side to refp (y down) |
| `dither_en` low | both at vcm | both at vcm | both at vcm |

The phase 1 path is a transmission gate on p1d in series with a single device to each reference
(PMOS to refp, NMOS to refn). The logic changes the selection just after phase 1 falls, so the
node between them moves in phase 2 while the series gate is open, and the bottom plate never sees
the change. In the co-simulation the change comes 3 ns after phase 1 falls, and p1d falls about
1 ns after it. The routed logic's own delay from the clock to these outputs is not yet held
above that 1 ns by a constraint, which the layout of the modulator needs. A second transmission
gate holds each bottom plate at vcm while the mode is off. The mode adds 16 MOS to the 570 of the
modulator.

The new capacitors lower the adder's gain for u, x1 and x2 alike, by about 4%. The threshold
replicas sit on a third of the adder's capacitance so that both input pairs of a comparator see
the same reset step and kickback, and the thresholds in y then depend only on the ratio of the
replica capacitor to the u unit. Each replica top therefore carries a 1.96 µm square cap_cmim to
vss (6.1 fF, a third of the dither capacitor and its 2 fF of estimated wire), and the thresholds
stay where they were. The new nodes carry estimated loads of 2 fF (top-plate wire), 8 fF (dither
bottom plates) and 4 fF (the node between the series switches).

## Sequence

The DWA logic (`rtl/dwa.sv`) holds a 15-bit Fibonacci LFSR with the polynomial x^15 + x^14 + 1
(period 32767). Reset sets it to 15'h0001, and every rising edge of phase 1 out of reset, the
edge that advances the DWA pointer, shifts it by
`lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]}`. A register on the falling edge of phase 1 takes
`lfsr[14]`, and this dither bit d drives the switches in the next phase 1. Reset sets it to
the seed's bit 14. The LFSR runs whether or not the mode is on.

| Output | Value | Drives |
|---|---|---|
| `dither_up`, `dither_up_b` | `dither_en & d` and its complement | p side to refp, n side to refn |
| `dither_down`, `dither_down_b` | `dither_en & ~d` and its complement | p side to refn, n side to refp |
| `dither_hold`, `dither_hold_b` | `~dither_en` and its complement | both bottom plates to vcm |

The six outputs reach the quantizer through the logic's dac_bridge, with the same 2 ns d_cosim
delay and 0.5 ns bridge edges as the DWA outputs. In the routed logic the flip-flops go from 4 to
20, one of them on the falling edge (the flow puts an inverter in its clock), and the hold repair
at the fast corner places 16 delay gates in the shift paths.

## Alignment

Count the comparisons from n = 0, the first after `rst_n` rises. With `rst_n` released in
phase 2, as in mod_dc and mod_ramp (150 ns, in the first clock's phase 2), the comparison of
clock n sees d = `lfsr[14]` after n updates from the seed. Clock 0 sees the seed's bit 14 (0),
because the rising edge of phase 1 that starts clock 0 makes the first update while the register
still holds the bit of the falling edge before it. The first fourteen bits are 0 and bit 14 is
the first 1.

With `rst_n` released in phase 1, as the datasheet asks and as mod_powerup does, clock 0 is the
comparison at the end of that same phase 1. Clocks 0 and 1 then both see the seed's bit 14, and
clock n sees `lfsr[14]` after n - 1 updates from n = 1 on. This case is worked out from the RTL and
was not checked in a co-simulation, since mod_powerup does not record the dither plates.

`benches/dither_alignment.py` reads the dither bottom plates that mod_dc now records, 2 ns before
each comparison, and counts the comparisons that differ from the sequence for offsets of -3 to
+3 clocks. On the dither=1 run below, all 77 comparisons after the release matched at offset 0,
and 14 to 20 differed at every other offset. On the dither=0 run, the bottom plates were 0.0 mV
apart at every comparison.

## Verification

`dwa_bench` checks the six outputs in phase 1, after phase 1 falls and at the end of phase 2 of
every clock against its own model of the sequence, a bit list built by the recurrence
b[k] = b[k - 15] ^ b[k - 14] from the seed's bits. The model is checked to return to the seed
after exactly 32767 updates, and the bench runs 32807 short clocks from a reset through the wrap.
It turns the mode off for 20 clocks and toggles it in the random clocks. `dwa_reset` watches the
six outputs for unknown values and compares the bits of the 40 clocks after each of its two
releases with the sequence from the seed; it prints `seed_failures`, which the row `dither_seed`
holds at 0. The planted fault `tests/cases/dither_wrong_tap.patch` moves the second tap to
`lfsr[12]`, and `dwa_bench` counted 34,590 failures on it. Of six other single changes tried on a
scratch copy (seed, register edge, bit taken, gating, reset of the LFSR), `dwa_bench` failed each
with between 2,601 and 71,722 failures.

The first bench run failed at its first clock. The bench started with reset low and gave it no
edge, so the falling-edge register, unlike the rising-edge ones, stayed unknown until phase 1
first fell. The bench now starts with reset high and asserts it 1 ns in, as a power-up does.

## Results

All runs are schematic runs (OTA1 from its merged extraction) at tt with `signoff sim`, one core
each and two for the flow.

| Bench | Figure | Before | After | Row |
|---|---|---|---|---|
| quant_levels | thr0_v / thr1_v / thr2_v | -0.4125 / 0.0025 / 0.4125 V | -0.4125 / 0.0025 / 0.4125 V | no row (5 mV staircase) |
| quant_levels | top_min_v | 2.0 mV | 19.0 mV | no row |
| quant_levels | supply_ua, ladder_ua | 5.51, 8.33 µA | 5.52, 8.34 µA | no row |
| comp_quant | thr0_v | -0.41163 V | -0.41107 V | -0.45 to -0.35 V |
| comp_quant | thr1_v | -0.04 mV | -0.04 mV | ±20 mV |
| comp_quant | thr2_v | 0.41159 V | 0.41115 V | 0.35 to 0.45 V |
| comp_quant | top_min_v | 2.9 mV | 20.9 mV | at least -0.1 V |
| comp_quant | t_decide_ns | 1.282 ns | 1.281 ns | at most 3 ns |
| comp_quant | hysteresis_mv | 0.0018 mV | 0.0022 mV | at most 0.25 mV |
| dwa_flow | setup_slack_ns | 0.381 ns | 0.408 ns | at least 0 |
| dwa_flow | hold_slack_ns | 0.109 ns | 0.081 ns | at least 0 |
| dwa_flow | violations | 0 | 0 | 0 |

"Before" is the circuit of main at efd4672. comp_quant ran without its mismatch samples
(`--samples 0`), so the offset rows were not run. quant_levels took 359 s of CPU after the change,
and comp_quant 59 s. The lowest top plate rose by 16 to 18 mV with the added capacitance. Its cause
was not traced, and the likely one is a smaller kickback step on the heavier top plates.

mod_dc at vin = 0.3 V, 77 clocks:

| Figure | dither=1 | dither=0 | main at efd4672 |
|---|---|---|---|
| dc_estimate_v | 0.29940 V | 0.29936 V | 0.29936 V |
| track_err_pct | 0.0999 %FS | 0.1061 %FS | 0.1061 %FS |
| dac_errors | 0 | 0 | 0 |
| swing1_v, swing2_v | 0.218, 0.240 V | 0.174, 0.158 V | 0.174, 0.158 V |
| power_mw | 0.2963 mW | 0.2962 mW | 0.2960 mW |
| transient CPU | 638.8 s | 644.8 s | 587.6 s |

With the mode off, dc_estimate_v equals main's to the printed digit and the swings agree within
0.1 mV. The dither widens both integrator swings at this level, and they stay under the 0.4 V of
their rows. The three runs took about the same number of time points (64,212 to 64,446), and the
new circuit cost 9 to 10% more transient CPU than main's. The runs shared the machine with other
work, so that share is rough. If it holds for every whole-modulator run, CI grows by about 2,000
of its 33,300 CPU s.

The other whole-modulator rows at tt, with the mode on (the decks' default):

| Run | Figures | Row | Transient CPU |
|---|---|---|---|
| mod_peak, vin = 0.424 V | track_err_pct 0.0950 %FS, dac_errors 0, swings 0.231 and 0.199 V | peak_tracking, at most 0.5 %FS | 631.4 s |
| mod_peak, vin = -0.424 V | track_err_pct 0.1573 %FS, dac_errors 0, swings 0.247 and 0.200 V | peak_tracking, at most 0.5 %FS | 593.6 s |
| mod_powerup | convert_clocks 1, 32-code mean 0.30294 V, swing 0.229 V | powerup_clocks, at most 20 | 1006.4 s |

mod_ramp and the other corners were not run with the mode on.
