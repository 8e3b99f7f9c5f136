# vindsm

vindsm is a second-order, single-loop, switched-capacitor delta-sigma modulator for the sensor ADC
of a microcontroller in IHP SG13G2. It runs at 5.12 MHz with OSR 128 from the shared 1.2 V supply
(1.08 to 1.32 V, -40 to 105 C), quantizes with a 2-bit flash and feeds back through a three-element
capacitor DAC whose elements rotate by data-weighted averaging (DWA). Its target is 78 dB SNDR in a
20 kHz band at -6 dBFS, with 0.6 V differential full scale set by 0.9 V and 0.3 V references.

Every analog block is hand-written SPICE on the PDK's sg13_lv devices, rppd and rsil resistors and
cap_cmim capacitors. The DWA pointer logic is SystemVerilog, compiled by Verilator and
co-simulated with the transistors through ngspice's d_cosim.

## Block diagram

```
           phi1 phi2                       refp refn
              |                              |
          [clockgen]--p1,p1d,p2,p2d,p2late,clkc--> every switch
              |
 inp/inn --+--[integrator1: ota1, Cs1 = DAC]--x1--[integrator2: ota2]--x2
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
| `ota1`, `ota2` | `design/ota1.sp`, `design/ota2.sp` | Folded cascode with gain-boosted NMOS cascodes, PMOS input, switched-capacitor CMFB |
| `integrator1`, `integrator2` | `design/integrator*.sp` | OTA, 2 pF integrating capacitors, 1 pF sampling capacitors (Cs1 is the DAC), switches |
| `comparator` | `design/comparator.sp` | PMOS-input StrongARM with a threshold pair, SR latch, decision-valid |
| `ladder` | `design/ladder.sp` | rsil string from refp to refn with decoupled taps |
| `quantizer` | `design/quantizer.sp` | Passive adder, ladder, three comparators |
| `tgate` | `design/tgate.sp` | CMOS transmission gate |
| `clockgen` | `design/clockgen.sp` | Phase buffers, delayed phases, comparator clock |
| `dacdrv` | `design/dacdrv.sp` | DAC element driver, break-before-make |
| `bias` | `design/bias.sp` | Beta multiplier on rppd with start-up |
| `vindsm` | `design/vindsm.sp` | Top level with the d_cosim instance of `rtl/dwa.sv` |

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V nominal |
| `inp`, `inn` | input | Differential input, 0.6 V common mode, 0.6 V differential full scale |
| `refp`, `refn` | input | 0.9 V and 0.3 V references |
| `phi1`, `phi2` | input | Two-phase non-overlapping clock, 5.12 MHz, 92.6 ns phases |
| `rst_n` | input | Logic reset, active low |
| `code1`, `code0` | output | Output code, binary 0 to 3 for -0.6 V to +0.6 V, registered at the rising edge of phase 1 |

## Results

RESULTS_TABLE

## Quick start

You need the tools listed below on the machine. Then, in a fresh clone:

```
make sim     # whole modulator at tt, DC input 0.18 V: mean code, both swings and power
make test    # what CI runs: unit tests, then the whole sign-off
```

`make sim VIN=-0.21` picks another DC input. `make tables` regenerates the gm/ID and on-resistance
tables in `sizing/tables/`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command (`signoff run signoff/vindsm.toml`). It is required, and only its verdict SIGNOFF PASS counts as signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with XSPICE and `vlnggen` | All simulation, and the d_cosim co-simulation of the logic |
| Verilator | Compiles `rtl/dwa.sv` for d_cosim |
| IHP SG13G2 PDK in `$PDK_ROOT` | Device models |
| Python 3 with numpy and pytest | Post scripts and their tests, installed by `make venv` into `.venv` |

The specification names numba for the behavioural model. The model is not built yet, so nothing
imports numba today.

## Verification

`signoff/vindsm.toml` includes the locked limits in `signoff/vindsm.limits.toml` and adds the leaf
cells, the benches and the project's own rows. Benches are plain ngspice decks in `benches/`. They
feed the input through 1 kohm per side, each reference through 20 ohm and each clock through
100 ohm with 0.5 ns edges, and they load each block with its next stage. Rows that are not met, and
parts of the specification that are not built yet, stand in `signoff/pending` with their reasons,
and CI prints that list.

The whole-modulator benches (`mod_dc`, `mod_peak`) run the complete circuit for 32 settling clocks
and 128 measured clocks. `benches/mod_post.py` takes the output code 50 ns after each rising edge of
phase 1, weights the 128 measured codes with a triangular window, and reports the mean code, its
error against the input in % of full scale, the largest differential output of each integrator over
the measured clocks, and the mean power delivered by vdd, refp and refn.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | One subcircuit a file |
| `rtl/` | DWA logic and its d_cosim wrapper |
| `benches/` | Testbench decks and the modulator post script |
| `sizing/` | gm/ID and transmission-gate sweeps, their generator and tables |
| `signoff/` | Sign-off configuration, locked limits, pending list |
| `tests/` | Tests of the post script |
| `doc/` | Design review table and design notes |
