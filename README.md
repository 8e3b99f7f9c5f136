# vindsm

vindsm is a second-order, single-loop, switched-capacitor delta-sigma modulator for the sensor ADC
of a microcontroller in IHP SG13G2. It runs at 5.12 MHz with OSR 128 from the shared 1.2 V supply
(1.08 to 1.32 V, -40 to 105 C), quantizes with a 2-bit flash and feeds back through a three-element
capacitor DAC whose elements rotate by data-weighted averaging (DWA). Its target is 78 dB SNDR in a
20 kHz band at -6 dBFS, with 0.6 V differential full scale set by 0.9 V and 0.3 V references.

Every analog block is hand-written SPICE on the PDK's sg13_lv devices, rppd and rsil resistors and
cap_cmim capacitors. The first integrator's OTA is chopper-stabilised at fs/2, which moves its
flicker noise and offset out of the band. OTA1 and integrator 1's capacitor array are drawn and
signed off on their extracted layouts. The DWA pointer logic and the dither LFSR are
SystemVerilog, compiled by Verilator and co-simulated with the transistors through ngspice's
d_cosim.

## Block diagram

```
           phi1 phi2                       refp refn
              |                              |
          [clockgen]--p1,p1d,p2,p2d,p2late,clkc--> every switch
              | p2d
          [chopgen]--chop1, chop2, toggling as p2d falls
              |
              v
 inp/inn --+--[integrator1: ota1 chopped, Cs1 = DAC]--x1--[integrator2: ota2]--x2
           |        ^                          |                      |
           |        | hi/lo (3 elements)       v                      v
           +------------------------------> [quantizer: adder 1 : 2 : 1.4,
                    |                        ladder, 3 comparators]
                [dacdrv x3] <-- sel, ready -- [dwa logic] <-- t[2:0], valid[2:0]
                                                   |
 [bias] --> ota1, ota2                            code[1:0]
```

The loop filter is a cascade of two delaying integrators with feedforward (CIFF). The input also
feeds the quantizer, so the signal transfer function is one and the integrators carry only shaped
quantization noise.

| Cell | File | Contents |
|---|---|---|
| `ota1` | `design/ota1.sp`, `layout/ota1.py` | Folded cascode with gain-boosted NMOS cascodes, PMOS input, switched-capacitor CMFB, choppers at the input, fold, top and booster nodes, 0.75 pF output loads; drawn |
| `ota2` | `design/ota2.sp` | The same folded cascode at half the current, not chopped |
| `chopgen` | `design/chopgen.sp` | Divide-by-two of p2d and non-overlapping chopper phases |
| `int1_array` | `design/int1_array.sp`, `layout/int1_array.py` | Integrator 1's six 333 fF sampling and DAC units, 2 pF integrating capacitors, top-plate, input and DAC switches; drawn |
| `integrator1`, `integrator2` | `design/integrator*.sp` | OTA, 2 pF integrating capacitors, 1 pF sampling capacitors (Cs1 is the DAC), switches; integrator 1 holds OTA1 and `int1_array` |
| `comparator` | `design/comparator.sp` | PMOS preamplifier carrying the input and threshold pairs, NMOS StrongARM latch, SR latch, decision-valid (a change from the plan's single-stage PMOS StrongARM, review finding C-1) |
| `ladder` | `design/ladder.sp` | rsil string from refp to refn with decoupled taps |
| `quantizer` | `design/quantizer.sp` | Passive adder, ladder, three comparators |
| `tgate` | `design/tgate.sp` | CMOS transmission gate |
| `clockgen` | `design/clockgen.sp` | Phase buffers, delayed phases, comparator clock |
| `dacdrv` | `design/dacdrv.sp` | DAC element driver, break-before-make |
| `bias` | `design/bias.sp` | Beta multiplier on rsil with start-up |
| `vindsm` | `design/vindsm.sp` | Top level with the d_cosim instance of `rtl/dwa.sv` |

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V nominal |
| `inp`, `inn` | input | Differential input, 0.6 V common mode, 0.6 V differential full scale |
| `refp`, `refn` | input | 0.9 V and 0.3 V references |
| `phi1`, `phi2` | input | Two-phase non-overlapping clock, 5.12 MHz, 92.6 ns phases |
| `rst_n` | input | Logic reset, active low |
| `dither_en` | input | Dither mode, active high: one LFSR bit a clock moves the quantizer input by +-100 mV (off by default) |
| `code1`, `code0` | output | Output code, binary 0 to 3 for -0.6 V to +0.6 V, registered at the rising edge of phase 1 |

## Results

All figures below come from `.ci/run` on a clean clone with an empty HOME on 2026-12-25, commit
1bb99b8, which ran `signoff run` on `signoff/ota1.toml` (SIGNOFF PASS), on
`signoff/int1_array.toml` (SIGNOFF PASS) and on `signoff/vindsm.toml` (SIGNOFF FAIL: every row
but `comparator_offset_high` is met, and every planted fault was caught). Only SIGNOFF PASS is
signed off. `comparator_offset_high` read 5.18 mV against its 5 mV and now stands in
`signoff/pending`, so the modulator's sign-off reads SIGNOFF OPEN until it is met. The pending list
also holds three items of the project's own (the model's two inputs from outside a corner's run,
the CI time and the dither mode's default). `doc/datasheet.md` gives the same
figures for a designer who integrates the IP.

Source: "extracted" means OTA1 and integrator 1's capacitor array as drawn (`layout/ota1.py`,
`layout/int1_array.py`), extracted by the sign-off with their wiring capacitance, their parallel
fingers merged and their tied dummies dropped by `layout/merge_extracted.py`, and every other block
from its schematic; every bench that holds them runs them so (the run folders' `cells.spice` carry the extracted subcircuit). The kit's device model
gives a finger simulated as a device of its own more gate capacitance than the same finger inside
a multi-finger device, so Magic's netlist, one device a finger, settled OTA1 about 14% slower than
the merged one (`doc/notes/ci-run-time.md`). The sign-off's own table words
every row "met on the schematic" all the same. "schematic" means a bench without OTA1. "model"
means the behavioural model with its parameters from block runs at the same corner, OTA1 extracted
among them. "routed logic" means the DWA logic through the stock flow. Each figure is the worst
over the corners, inputs or samples that the row runs, and the next column names where it fell.

| Row | Limit | Figure | Source | Worst at | Status |
|---|---|---|---|---|---|
| ota1_settling | <= 70 ns | 55.2 ns | extracted | ss_hot | met |
| ota1_phase_margin | >= 60 deg | 87.8 deg | extracted | ff_cold | met |
| ota1_cm_phase_margin | >= 45 deg | 87.8 deg | extracted | ff_cold | met |
| ota1_dc_gain | >= 55 dB | 61.8 dB | extracted | ss_hot | met |
| ota1_psrr | >= 50 dB | 74.2 dB | extracted, 30 mismatch samples at tt only | tt, sample 26 | met |
| ota2_phase_margin | >= 60 deg | 77.2 deg | schematic, worse of both phase networks | ss_cold | met |
| ota2_cm_phase_margin | >= 45 deg | 81.0 deg | schematic | ss_hot | met |
| bias_startup | <= 10 us | 4.26 us | extracted (OTA branches as load) | ss_cold | met |
| dc_tracking | <= 0.5 %FS | 0.196 %FS | extracted, whole modulator | ff_cold, vin = -0.3 V | met |
| int1_swing | <= 0.4 V | 0.301 V | extracted, whole modulator | tt, vin = -0.21 V | met, 0.099 V margin |
| int2_swing | <= 0.4 V | 0.256 V | extracted, whole modulator | tt, vin = -0.21 V | met |
| peak_tracking | <= 0.5 %FS | 0.173 %FS | extracted, whole modulator | tt, vin = -0.424 V | met |
| power | <= 0.6 mW | 0.299 mW | extracted, whole modulator | tt, vin = 0 | met |
| sndr | >= 78 dB | 78.87 dB | model | ff_cold | met, 0.87 dB margin |
| overload_free | >= -3 dBFS | -1.2 dBFS | model, thresholds moved 3 sigma both ways | ss_hot, ff_cold | met |
| sndr_ripple (stretch) | >= 74 dB | 79.35 dB | model, 20 mV at 10 kHz | ss_hot | printed, met |
| model_agreement | <= 0.5 %FS | 0.018 %FS | model against the whole modulator at +0.3 V, both drawn blocks extracted | ff_cold | met |
| dwa_bench | 0 failures | 0 | logic bench in Icarus, 144,798 checks over 35,892 clocks, the dither outputs included | | met |
| dwa_reset | 0 unknown outputs | 0 | Icarus reset test, 504 output bits | | met |
| dwa_setup_slack | >= 0 ns | 0.408 ns | routed logic, 5% derate | slow Liberty | met |
| dwa_hold_slack | >= 0 ns | 0.081 ns | routed logic, 5% derate | fast Liberty | met |
| dwa_route | 0 violations | 0 | routed logic | | met |

The model's `sndr` by corner is 80.18 dB (tt), 81.13 dB (ss_cold), 79.87 dB (ss_hot) and
78.87 dB (ff_cold). Its lowest SNDR over the 16 capacitor-mismatch draws is 79.30, 81.34, 79.10 and
79.17 dB, so every draw clears the row. At ff_cold the sndr row fell from 79.28 dB in the CI of
3db1b68, because the adder's division of y at the comparators grew from 4.9 to 5.1 with the dither
capacitors and integrator 1's transfer is now measured on its drawn array (HD3 -80.9 dBc at
ff_cold). `model_agreement` compares the model and the whole modulator at +0.3 V: the model reads
0.299470, 0.299421, 0.299508 and 0.299514 V against 0.299391, 0.299321, 0.299433 and 0.299408 V
from the transistors at tt, ss_cold, ss_hot and ff_cold (+0.013, +0.017, +0.013 and +0.018 %FS).
Outside CI, `make plots` on this run's folder compared the model's loop estimate at each of the 20
`mod_dc` points with the transistor modulator's, and found at most 0.016 %FS between them
(ff_cold, 0.3 V). The drawn OTA1's own sign-off (`signoff/ota1.toml`, same run): DRC with no
violation, LVS matched, 6967 um2, and the locked DC-gain row at 61.8 dB (ss_hot, extracted). The
drawn array's own sign-off (`signoff/int1_array.toml`, same run): DRC with no violation, LVS
matched, 17407 um2, and `int1_transfer_error` at +0.037 %FS (ff_cold, 0.4 V) against +-0.5 %FS.

The four planted faults of the modulator were caught in the same run: the bias without its
start-up pull-down gave no start-up figure at ss_cold, the DWA pointer that wraps modulo 4 and the
dither LFSR with its second tap on bit 12 each gave bench failures, and integrator 1's sampling
units drawn 10 um square failed the model's sndr row. The layout faults of OTA1 (a resistor link
swapped) and of the array (DAC element 0's p and n plates crossed) were caught by LVS.

The project's own rows, from the same run:

| Row | Limit | Figure | Source | Worst at | Status |
|---|---|---|---|---|---|
| ota1_noise | <= 1.2e-10 V2 | 8.47e-11 V2 | extracted, an estimate from .noise | ss_hot | met |
| int1_offset | mean and 3 sigma within +-0.5 %FS | -0.154 %FS | extracted, 30 fixed-seed samples, 8 measured clocks | tt | met |
| ota1_dc_gain_hot_bcs | >= 55 dB | 58.2 dB | extracted | ss, 1.08 V, 105 C, bcs | met |
| ota1_settling_hot_bcs | <= 70 ns | 38.6 ns | extracted | ss, 1.08 V, 105 C, bcs | met |
| bias_startup_hot_bcs | <= 10 us | 2.27 us | extracted (OTA branches as load) | ss, 1.08 V, 105 C, bcs | met |
| ota1_settling_cold_wcs | <= 70 ns | 59.9 ns | extracted | ss, 1.08 V, -40 C, wcs | met |
| bias_startup_cold_wcs | <= 10 us | 4.41 us | extracted (OTA branches as load) | ss, 1.08 V, -40 C, wcs | met |
| powerup_clocks | <= 20 clocks | 1 | extracted, whole modulator | tt and ss_cold | met |
| dac_code_agreement | 0 clocks | 0 | extracted, whole modulator, 20 runs | all | met |
| ramp_dac_agreement | 0 clocks | 0 | extracted, whole modulator on a -0.45 to +0.45 V ramp, 62 clocks | tt | met |
| ramp_tracking | <= 0.5 %FS | 0.241 %FS | extracted, whole modulator on the ramp | tt | met |
| comparator_decision | <= 3 ns at 1 mV | 2.12 ns | schematic, inside the quantizer | ss_hot | met |
| comparator_hysteresis | <= 0.25 mV | 0.040 mV | schematic, inside the quantizer, each threshold after a low and after a high decision | ss_cold | met |
| comparator_offset | sigma <= 5 mV | 4.23 mV | schematic, inside the quantizer, 30 fixed-seed samples | ss_cold, middle comparator | met |
| comparator_offset_low | sigma <= 5 mV | 4.42 mV | schematic, inside the quantizer, 30 fixed-seed samples | tt | met |
| comparator_offset_high | sigma <= 5 mV | 5.18 mV | schematic, inside the quantizer, 30 fixed-seed samples | tt | missed, pending |
| clock_edges | <= 0.5 ns | 0.433 ns | schematic | ss_hot | met |
| clock_gap | >= 2 ns | 3.45 ns | schematic | ss_hot | met |
| dac_overlap | <= 0 ns | 0 ns | schematic | all corners | met |
| chopper_overlap | <= 0 ns | 0 ns | schematic | all corners | met |
| chopper_period | 390.5 to 390.75 ns | 390.625 ns | schematic | all corners | met |
| chopper_delay | <= 2.5 ns | 1.53 ns | schematic | ss_hot | met |
| quantizer_low_threshold | -0.45 to -0.35 V | -0.4115 to -0.3938 V | schematic, inside the quantizer | ff_cold, ss_cold | met |
| quantizer_mid_threshold | -0.02 to 0.02 V | -0.00004 V | schematic, inside the quantizer | tt | met |
| quantizer_high_threshold | 0.35 to 0.45 V | 0.3940 to 0.4116 V | schematic, inside the quantizer | ss_cold, ff_cold | met |
| quantizer_top_plate | >= -0.1 V | -0.011 V | schematic, inside the quantizer | ff_cold | met |
| dither_tone | <= -85 dBFS | -88.5 dBFS | model, dither mode on, 1201 DC levels over +-0.3 V | ff_cold | met |
| dither_seed | 0 bits | 0 | Icarus reset test, 80 dither bits after two releases of reset | | met |

The comparator rows run the three comparators inside the quantizer with the clock generator's
phases (`comp_quant`, review finding FC-6); outside it, with the bottom-plate switches held on, the
offset sigma was 3.88 mV (`doc/notes/comparator-in-quantizer.md`). `comp_quant` starts the ladder
taps at their levels and searches each threshold to 0.1 mV twice, once in clocks that follow a low
decision and once in clocks that follow a high one. The hysteresis of 1.03 mV that the lower
comparator seemed to show at ss_hot in earlier runs came from the taps settling during the search,
not from the comparator (`doc/notes/comparator-hysteresis-tap-start.md`). The 0.041 mV at three
corners is the resolution of the middle comparator's first bracket.

`int1_swing` has at least the 10% margin that review finding FC-5 asked for (0.36 V) at every
corner: the largest x1 over the five levels is 0.301 V (tt), 0.240 V (ss_cold), 0.275 V (ff_cold)
and 0.262 V (ss_hot), taken over 64 measured clocks a level (`doc/notes/modulator-run-time.md` on
what the shorter window gives up; the CI run of commit ef4855f, over 128 clocks, gave 0.290 V at tt).
`doc/notes/integrator1-kick.md` gives the levels between the five. Beyond the four corners of CI,
`doc/notes/crossings.md` records each block's shortest bench at three crossings of the supply,
temperature and passive ranges. The crossing of ss, 1.08 V, -40 C and wcs passives, where OTA1
once settled in 107.6 ns, is held by two rows of the project, `ota1_settling_cold_wcs` and
`bias_startup_cold_wcs` (`doc/notes/ota1-settling-cold-wcs.md`). At ff, 1.32 V, -40 C with wcs
passives `bias_startup` stopped on 'timestep too small' with the rsil bias and Magic's netlist of
OTA1; with OTA1's merged netlist and the 100 us ramp's internal step under 5 ns it starts in
2.80 us there (one run outside CI with 5 ns on both ramps, `doc/notes/bias-startup-cold-wcs.md`).

## Quick start

You need the tools listed below on the machine. Then, in a fresh clone:

```
make sim     # whole modulator at tt, DC input 0.18 V: mean code, both swings and power
make layout  # GDS of OTA1 and of integrator 1's array from the kit's PCells, in build/layout/
make test    # what CI runs: unit tests, then the sign-off of the drawn blocks and of the modulator
```

`make picture` redraws `doc/ota1_layout.png` and `doc/int1_array_layout.png` from the GDS, and `make plots` redraws the datasheet's
plots from the last sign-off run (it installs matplotlib from `requirements-plots.txt`, which CI
does not need). `make sine` runs the transistor modulator on a -6 dBFS sine for 4112 clocks, 14 to
18 hours of one core, and records its SNDR in `doc/transistor_sine.txt`. `make sine-match` runs the
transistor modulator at tt on a -6 dBFS sine for 664 clocks (about 1.5 hours of one core), feeds
the model the same input samples with its noise terms off, and compares both after a sinc-cubed
decimator by 64 in `doc/sine_match.txt`. Set `SINE_MATCH_TABLE` to the `modulator.txt` of an
earlier `mod_sine` run to compare without running the transistors again.

`make sim VIN=-0.21` picks another DC input. `make tables` regenerates the gm/ID and on-resistance
tables in `sizing/tables/`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command (`signoff run signoff/vindsm.toml`). It is required, and only its verdict SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with XSPICE and `vlnggen` | All simulation, and the d_cosim co-simulation of the logic |
| Verilator | Compiles `rtl/dwa.sv` for d_cosim |
| Icarus Verilog 13 | The DWA logic's self-checking testbench and its reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | The stock flow that places and routes the DWA logic for ihp-sg13g2, and OpenSTA for its slack |
| IHP SG13G2 PDK in `$PDK_ROOT` | Device models |
| Python 3 with numpy, numba and pytest | Post scripts, the behavioural model and their tests, installed by `make venv` into `.venv` |
| Python with the `klayout` module (`$PYTHON_EXE`) | Runs `layout/ota1.py` and `layout/picture.py` with the kit's PCells |
| KLayout, Magic and netgen | DRC, extraction and LVS inside `signoff` |

The behavioural model (`model/`) runs on numpy and numba, both in `requirements.txt`.

## Behavioural model

The model runs the loop equations of the CIFF loop clock by clock (numba), with one function in
`model/terms.py` for each non-ideality. Terms that act on what integrator 1 samples (kT/C, OTA1
noise, clock jitter, supply ripple, distortion) are added to its input before the loop, and the
adder still sees the clean input. Finite gain, settling, DAC mismatch with or without DWA,
comparator offset and hysteresis, adder capacitor errors and the reference drop act inside the loop.
Every noise term draws from its own numpy generator, seeded from the run's seed and a fixed stream
number, so a term's draw does not change when another term is switched on. The parameters are the
fields of `model.Parameters`, whose defaults are the ideal loop, and a parameter file is a JSON
object of those fields (`null` stands for an infinite gain or slew rate).

```
.venv/bin/python -m model tests/cases/model_example.json --sweep --dc 0.18
```

prints each figure as `name = value`, reports its progress on stderr, and exits with 1 on a missing
or bad file. `tests/cases/model_example.json` holds example values of the size that the block rows
give, not the output of a bench run.

### Parameters from block runs

The sign-off's `model` bench (`benches/model_bench.py`, a command bench on the extracted OTA1 and
integrator 1's array) runs these decks at its corner through the corner's models and netlists,
builds the parameters, writes them to `parameters.json` in its run folder for the datasheet's
plots, and prints the figures. Its four runs took 1,585 CPU s in the CI of 1bb99b8, about 400 s a corner. Before OTA1's
fingers were merged it took 505 CPU s at tt (`signoff sim signoff/vindsm.toml model --corner tt`,
commit 933ad29, outside CI on 2026-12-25), almost all of it in the block runs:

| Step | Wall time at tt |
|---|---|
| `ota1_settle` | 96 s |
| `int1_transfer`, six runs | 266 s |
| `comp_quant` | 56 s |
| `ota1_noise` | 40 s |
| `ota1_gain` and `ota2_gain` | 28 s |
| The model's own figures (sine runs, overload search, term powers, DC sweep, mismatch draws) | 13 s |

| Term | Block run |
|---|---|
| kT/C and a1 | `model_passives`: the sampling unit and integrating capacitor, sizes read from `design/int1_array.sp`, at the corner's temperature |
| Reference drop | `model_passives`: ladder current through the two 20 ohm reference sources |
| OTA1 noise | `ota1_noise` and its post script, chopped flicker plus sampled white, an estimate from .noise |
| Finite gain | `ota1_gain` and `ota2_gain`, lowest gain over +-0.4 V |
| Settling | `ota1_settle`, its 0.1% time taken as linear settling |
| Comparator thresholds and hysteresis | `comp_quant` without mismatch, each threshold searched after a low and after a high decision, the widest difference as hysteresis |
| Offset, gain error, distortion | `int1_transfer` at five DC levels, fitted (`doc/notes/integrator1-transfer.md`) |
| Supply ripple | `int1_transfer` at zero input on a supply 20 mV higher, clock and DAC drive levels following it |
| DAC mismatch | one fixed draw at the kit's cap_cmim sigma for the unit's area |
| Clock path jitter | `clock_jitter` and its post script: .noise of the phase 1 path from the pin to p1, an estimate |
| Dither amplitude | `model_passives`: the adder's input capacitor and the dither capacitor, sizes of XCUP and XCDP read from `design/quantizer.sp`, amplitude (refp - refn) times their ratio |

The sampling edge is p1 falling, which opens integrator 1's top-plate switches. `clock_jitter`
biases the phase 1 input in turn so that each of the four stages of that path (n1b, n1, x1, p1)
sits at half the supply, and runs .noise there from 100 Hz to 20 GHz. The post script takes each
stage's own devices (and the 100 ohm clock source for the first), refers their integrated output
noise to the stage's input by its small-signal gain at that point, divides it by the input's slew
on the sampling edge from a transient at the same corner, and adds the stages in quadrature. The
output noise over the output's own slew would overstate the jitter by the ratio of the stage's small-signal gain
to the edge's large-signal gain (about 17 against 0.3 for the last stage at tt, `signoff sim` of
`clock_jitter` on the schematic on 2026-12-25), because the
full gain never appears during an edge. The model adds the result to the external clock's jitter
in quadrature and prints both (`jitter_external_ps`, `jitter_clock_path_ps`) and their terms apart.

Two inputs are not simulated at the corner: the comparator offset sigma (4.59 mV, the largest of
the 30-sample `comp_quant` runs at tt and ss_cold, times the adder's 5.1), because a mismatch run
cannot be part of a run at one corner, and the external clock's jitter (10 ps rms at the phase 1
pin), which comes from outside the modulator. Both stand in `signoff/pending` under
`model-noise-terms`.

| Figure | Definition |
|---|---|
| `sndr_db` | SNDR of the output code at -6 dBFS on a clean supply, 83 cycles (6.48 kHz) in 65536 clocks, Hann window, so HD2 and HD3 fall in band |
| `snr_db` | The same with the in-band harmonics left out |
| `sndr_ripple_db` | `sndr_db` with 20 mV of supply ripple at 10 kHz times `ripple_gain_v_per_v` |
| `overload_free_dbfs` | Largest level of a grid from -12 to 0 dBFS in 0.1 dB steps below the first level at which \|y\| exceeds 0.8 V or either integrator leaves 1 V, worst of the nominal thresholds, all thresholds up and down by 3 sigma of the comparator offset, and the outer two moved out |
| `term_*_v2` | In-band noise and distortion power with that term alone on, less the ideal loop's, mean over 8 starting phases |
| `dc_estimate_v` | Mean code plus integrator 1's residual over 12 + 64 clocks, by `model/estimate.py`, which `benches/mod_post.py` also uses |
| `swing1_v`, `swing2_v` | Largest differential integrator output over 1201 DC levels from -0.3 to 0.3 V, 8192 clocks each |
| `tone_*`, `dwa_tone_*` | Largest in-band tone of the output, and of the DAC error alone, over the same DC levels, with the parameters' own DAC errors and with linear and quadratic error shapes ("Characterizing and minimizing spurious responses in Delta-Sigma modulators", section 5.2) |
| `sndr_m<N>dbfs_on_db`, `sndr_m<N>dbfs_off_db` | SNDR at -N dBFS from -40 to -3 dBFS in 1 dB steps, with the dither mode on and off |
| `overload_free_on_dbfs`, `sweep_tone_on_dbfs`, `sweep_swing1_on_v` and the like | The figures above with the dither mode on, and with `_off_` off. The default mode's are those of its rows, and the other mode's overload search starts at -30 dBFS |
| `sndr_mismatch_*_db` | Mean, sigma and lowest SNDR over 16 fixed draws of DAC unit and adder capacitor mismatch at the kit's cap_cmim sigma, a Monte Carlo check as in "Simultaneous SNR and SNR-Variation Optimization for Sigma-Delta Modulator Design", section IV |

Note that the ideal loop is not free of distortion. At 6.48 kHz and -6 dBFS its quantization error
carries a third harmonic near -86 dBc at 19.45 kHz, where the noise shaping is weakest, so the ideal
SNDR is 84.3 dB while the SNR without harmonics is 89.6 dB (88.6 dB from the linear model of the
NTF). Any small change of the loop moves that harmonic by a few 1e-11 V2, which limits how finely
the `term_*_v2` figures resolve a small term, and is why they are averaged over starting phases.

### Dither mode

The parameters `dither` and `dither_amplitude_v` add one bit of the DWA logic's 15-bit LFSR at y
each clock, up by the amplitude for a one and down for a zero (`model/dither.py`, which holds the
polynomial, the seed and `ALIGNMENT_CLOCKS`, the updates between reset and the first comparison).
The model bench sets the mode to `DEFAULT_MODE` of that file, so every locked row reads the
default, and prints both modes. Changing that one constant turns the mode on for the rows, for
`model_match` and for the deck parameter `dither` that `model_match` gives `mod_dc`. Both modes
take about 12 s of CPU a corner (`signoff sim signoff/vindsm.toml model --corner tt` outside CI,
with the dither capacitors placed in a scratch copy of the quantizer). `doc/notes/dither-overload.md`
says why the mode is off by default.

### Agreement with the transistors

The `model_match` bench (`benches/model_match.py`, a command bench on both drawn blocks
extracted) compares the model with the whole modulator at one DC input, +0.3 V. At its corner it runs the block decks
of the static terms (`model_passives`, both gain runs, `ota1_settle`, `comp_quant` and the five
`int1_transfer` levels) and builds the model's parameters with kT/C, OTA1 noise, jitter, supply
ripple and the DAC mismatch draw off, since the transistor run has none of them. It then runs
`mod_dc` with the DWA logic in d_cosim, so you must build the logic with `make cosim` first. Both
DC values come from the loop equation over 12 + 64 clocks (`model/estimate.py`). Its four runs
took 3,821 CPU s in the CI of 1bb99b8, about 955 s a corner.

| Figure | Definition |
|---|---|
| `transistor_dc_v` | Loop estimate of the `mod_dc` run, by `benches/mod_post.py` |
| `model_dc_v` | Loop estimate of the model at the same input |
| `mean_err_signed_pct` | Model minus transistors, in % of full scale |
| `mean_err_pct` | Its magnitude, which `model_agreement` bounds |
| `transistor_dac_errors` | Clocks of the `mod_dc` run whose integrator 1 step disagrees with the code |

The model's tests (`tests/test_model.py`, `tests/test_sndr.py`) check the ideal loop against the
loop equations, each term against its expected size, and the SNDR measurement on coherent sines of
known amplitude and noise. `tests/test_model_match.py` checks the comparison on known answers and
its failure on a missing or garbled input.

## Verification

`signoff/vindsm.toml` includes the locked limits in `signoff/vindsm.limits.toml` and adds the leaf
cells, the benches and the project's own rows. Benches are plain ngspice decks in `benches/`. They
feed the input through 1 kohm per side, each reference through 20 ohm and each clock through
100 ohm with 0.5 ns edges, and they load each block with its next stage. Rows that are not met, and
parts of the specification that are not built yet, stand in `signoff/pending` with their reasons,
and CI prints that list.

Planted faults are patches in `tests/cases/`, each starting with the words "deliberate test bug",
that the sign-off's faults check applies to a copy of the project; each must turn a passing row into
a failing one. `bias_without_startup.patch` removes the bias start-up pull-down, and `bias_startup`
then finds no start-up at ss_cold (schematic: in the faults check of the CI run of commit 299b7dd the
patched core settled at 0.22 nA after a 1 us supply ramp and 0.33 nA after a 100 us ramp).
`resistor_link_swapped.patch` links the rppd segments of OTA1's resistors at the wrong heads, and
LVS of `signoff/ota1.toml` must fail. `dac_plates_crossed.patch` wires the bottom plates of DAC
element 0's p and n units to each other's switches in `layout/int1_array.py`, and LVS of
`signoff/int1_array.toml` must fail. `dwa_pointer_modulo4.patch` lets the DWA pointer wrap modulo
4, and `dwa_bench` must count failures (4201 in a run outside CI).
`int1_small_sampling_units.patch` draws integrator 1's sampling units 10 um square in place of
14.85 um in `design/int1_array.sp`, the fault's build draws and extracts the array again, and the
model's `sndr` must fail (model: 62.9 to 64.0 dB over the four corners in the faults check of the CI
of 3db1b68, when the units were still in `design/integrator1.sp`, against 79.3 to 81.9 dB without
the patch).

The DWA logic has three command benches without corners. `dwa_bench` (`benches/dwa_bench.sv` in
Icarus) checks `rtl/dwa.sv` against a reference model of its own over every count sequence through
the pointer wrap, every comparator pattern with bubbles (the logic counts every comparator that is
high), decision-valid rising late in every order, and resets in mid-run. `dwa_reset` starts the
clock, reset and comparator inputs unknown and counts output bits that stay unknown after reset.
`dwa_flow` (`benches/dwa_flow.sh`) runs the kit's stock flow on the logic with the constraints in
`flow/dwa/`: phase 1 as the clock, a 2.0 ns `set_max_delay` from the comparator and valid inputs to
the DAC selection (the logic's share of the decision path at ss_cold is 3 ns), and then times the
routed result with OpenSTA at the slow and fast corners with a 5% derate
(`doc/notes/dwa-logic.md`).

`signoff/ota1.toml` signs off the drawn OTA1 as a block of kind analog: DRC, LVS, extraction and the
locked DC-gain row of `signoff/ota1.limits.toml` on the extracted netlist at every corner.
`signoff/int1_array.toml` does the same for integrator 1's capacitor array, with its own row
`int1_transfer_error` in `signoff/int1_array.limits.toml` (`doc/notes/int1-array-layout.md`). `make
test` runs both before the modulator's configuration, and fails if any fails.

Junction areas and perimeters of every MOS are left at zero in the netlists, so the kit's
sg13_lv subcircuits compute as, ad, ps and pd from w and ng. For w = 10 um, ng = 4 (the comparator's
latch inputs) the expanded netlist carries ad = 1.90 pm2, as = 2.65 pm2, pd = 11.5 um and
ps = 17.1 um, read from ngspice's substituted device line at tt.

The whole-modulator benches (`mod_dc`, `mod_peak`) run the complete circuit for 12 settling clocks
and 64 measured clocks. `benches/mod_post.py` takes the output code 50 ns after each rising edge of
phase 1 and integrator 1's output at the end of each phase 2, and reports the DC value that the loop
equation gives over the 64 steps (the mean code plus integrator 1's residual over the window divided
by a1 = 0.5, which is what the mean code reaches over an unbounded record), its error against the
input in % of full scale, the largest differential output of each integrator over the measured
clocks, and the mean power delivered by vdd, refp and refn (`doc/notes/modulator-run-time.md`).
The decks keep XSPICE's truncation-error tolerance (trtol 1): with trtol 7 a Newton step ran away
0.5 to 1.5 ns after a clock edge in 8 of 20 runs (`doc/notes/modulator-timestep-trtol.md`).

`mod_powerup` ramps vdd from zero in 1 us with the clocks running, the references, the input and the
clock and reset drivers following the supply, and releases the logic reset 10 us after the ramp.
`benches/powerup_post.py` reports the number of clocks from the release until the modulator
converts: from that clock on every integrator 1 step agrees with the registered code within 50 mV
and both integrators stay inside +-0.4 V, and the mean of the next 32 codes lies within 2% of full
scale of the input. The run is about 112 clocks.

CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) ran 81 minutes (4876 s) on commit
1bb99b8, on 2026-12-25, and failed on `comparator_offset_high` alone (81 minutes and a pass on
3db1b68 before it): under the 100 minutes that this project allows itself of the 120 that CI may
take, but over the 60 it should stay under and far over the 30 it aims at. The drawn array's
sign-off took 97 s of spec check. The modulator's spec check took 3957 s and its faults check
758 s. From the run folders (start and end of each run, eight at a time) the spec check took about
31,200 CPU s: the 20 `mod_dc` runs of 78 clocks 13,815 s, `comp_quant` 4,129 s over 64 runs, the
four `model_match` runs 3,821 s, the two `mod_powerup` runs 2,186 s, `bias_startup` 1,605 s over
6 runs, the four `model` runs 1,585 s and the two `mod_peak` runs 1,390 s. The dither capacitors
and their switches (16 MOS) and integrator 1's array from its merged extraction did not slow the
whole-modulator runs against the CI of 3db1b68: `mod_dc` took 8% less, `mod_powerup` 2% less and
`mod_peak` 1% more. A whole-modulator clock costs
9.0 to 10.5 CPU s with the chopper-stabilised OTA1 from its merged extraction and XSPICE's trtol
of 1 (`doc/notes/modulator-timestep-trtol.md`). `doc/notes/ci-run-time.md` records the attempts to
shorten CI, the before-and-after figures of each, and why the item stays open, and
`doc/notes/modulator-run-time.md` why the decks run 12 + 64 clocks.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | One subcircuit a file |
| `rtl/` | DWA logic and its d_cosim wrapper |
| `benches/` | Testbench decks and their post scripts |
| `model/` | Behavioural model and the SNDR measurement |
| `sizing/` | gm/ID and transmission-gate sweeps, their generator and tables |
| `layout/` | OTA1 layout script and the picture generator |
| `flow/dwa/` | Design configuration, constraints and scripts of the DWA logic's stock flow |
| `signoff/` | Sign-off configurations, locked limits, pending list |
| `tests/` | Tests of the post scripts; planted-fault patches in `tests/cases/` |
| `doc/` | Datasheet and its plot generator, design review table and design notes |
