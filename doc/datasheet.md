# vindsm datasheet

vindsm is the analog front end of a sensor ADC for a microcontroller in IHP SG13G2: a second-order,
switched-capacitor delta-sigma modulator with a 2-bit flash quantizer and a three-element feedback
DAC whose elements rotate by data-weighted averaging (DWA). It samples a differential input at
5.12 MHz, delivers a 2-bit code each clock, and is designed for 78 dB SNDR in a 20 kHz band at
OSR 128 from the shared 1.2 V supply. You add the decimation filter, the references and the clock.

Four choices set the design apart:

- The first integrator's OTA is chopped at fs/2 inside its own folded cascode, so its flicker noise
  and offset leave the band. The offset is reported untrimmed and needs no calibration.
- The loop is a cascade of integrators with feedforward, and the input also feeds the quantizer.
  The signal transfer function is one, so the integrators carry only shaped quantization noise and
  the OTAs' nonlinearity stays out of the signal path.
- The quantizer adds u, x1 and x2 on capacitors whose top plates sit near refn, so its three
  PMOS-input comparators never work at mid-rail, the headroom risk at 1.08 V and -40 C.
- The DAC is the first integrator's sampling capacitor, so it adds no kT/C noise of its own, and the
  DWA logic is synthesised SystemVerilog that waits for every comparator's decision before it
  drives the DAC.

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

The loop equations are y = u + 2 x1 + 1.4 x2 at the quantizer, x1 += 0.5 (u - v) and x2 += 0.5 x1,
with the output v at -0.6, -0.2, +0.2 or +0.6 V and thresholds at -0.4, 0 and +0.4 V of y.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V nominal, 1.08 to 1.32 V |
| `inp`, `inn` | input | Differential input, 0.6 V common mode, 0.6 V differential full scale |
| `refp`, `refn` | input | 0.9 V and 0.3 V references |
| `phi1`, `phi2` | input | Two-phase non-overlapping clock, 5.12 MHz |
| `rst_n` | input | Logic reset, active low, released in phase 1 |
| `dither_en` | input | Dither mode, active high: a pseudo-random ±100 mV at the quantizer input (doc/notes/dither.md); a static level, tied to `vdd` or `vss` |
| `code1`, `code0` | output | Output code, binary 0 to 3 for -0.6 V to +0.6 V, registered at the rising edge of phase 1 |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Input source resistance | 1 kohm per side, as simulated |
| Reference source resistance | 20 ohm each (a reference buffer's output), as simulated |
| Clock | 195.3 ns period, phases high for 92.6 ns, 0.5 ns edges through 100 ohm |
| Full scale | 0.6 V differential; -6 dBFS is a 0.3 V peak sine |
| Reset | Held for at least one clock after the supply and the bias have settled (10 us after a 1 us ramp is simulated) |

## Performance

Every figure below comes from the clean-clone CI run of commit 1bb99b8 (2026-12-25), which ran
`signoff run` on the three configurations. The two drawn blocks ended SIGNOFF PASS. The modulator
met every row but the upper comparator's offset sigma (5.18 mV against 5 mV, see below), which
stands in `signoff/pending`. "Extracted" means OTA1 and integrator 1's capacitor array as drawn
and extracted, their parallel fingers merged, with every other block from its schematic.
"Schematic" means a bench without the drawn blocks. "Model" means the behavioural model of
`model/` with each parameter from a block simulation at the same corner, the blocks again with
the drawn blocks extracted. Each
figure is the worst over the corners, inputs or samples of its row.

| Quantity | Limit | Figure | Source | Worst at |
|---|---|---|---|---|
| SNDR at -6 dBFS, 20 kHz | >= 78 dB | 78.87 dB | model | ff_cold |
| Overload-free input, thresholds moved 3 sigma | >= -3 dBFS | -1.2 dBFS | model | ss_hot, ff_cold |
| SNDR with 20 mV of 10 kHz supply ripple | >= 74 dB (goal) | 79.35 dB | model | ss_hot |
| Model mean code against the transistors at +0.3 V | <= 0.5 %FS | 0.018 %FS | model and extracted | ff_cold |
| DC tracking, mean code minus input, up to -6 dBFS | <= 0.5 %FS | 0.196 %FS | extracted | ff_cold, -0.3 V |
| DC tracking at -3 dBFS | <= 0.5 %FS | 0.173 %FS | extracted | tt, -0.424 V |
| Integrator 1 swing, DC up to -6 dBFS | <= 0.4 V | 0.301 V | extracted | tt, -0.21 V |
| Integrator 2 swing, DC up to -6 dBFS | <= 0.4 V | 0.256 V | extracted | tt, -0.21 V |
| Untrimmed input offset, mean and 3 sigma | within +-0.5 %FS | see below | extracted, 30 samples | tt |
| Power, supply and references | <= 0.6 mW | 0.299 mW | extracted | tt |
| Clocks to convert after power-up | <= 20 | 1 | extracted | tt and ss_cold |
| OTA1 settling to 0.1% of a full reference step | <= 70 ns | 55.2 ns | extracted | ss_hot |
| OTA1 phase margin | >= 60 deg | 87.8 deg | extracted | ff_cold |
| OTA1 DC gain over +-0.4 V | >= 55 dB | 61.8 dB | extracted | ss_hot |
| OTA1 differential PSRR at 10 kHz | >= 50 dB | 74.2 dB | extracted, 30 samples at tt only, the other corners not run | tt |
| OTA1 in-band noise at the input, an estimate from .noise | <= 1.2e-10 V2 | 8.47e-11 V2 | extracted | ss_hot |
| Comparator offset sigma inside the quantizer, middle comparator | <= 5 mV | 4.23 mV | schematic, 30 samples | ss_cold |
| Comparator offset sigma inside the quantizer, lower and upper comparators | <= 5 mV | 4.42 and 5.18 mV (missed) | schematic, 30 samples | tt |
| Comparator decision at 1 mV inside the quantizer | <= 3 ns | 2.12 ns | schematic | ss_hot |
| Comparator hysteresis inside the quantizer | <= 0.25 mV | 0.040 mV | schematic | ss_cold |
| Bias start-up | <= 10 us | 4.26 us | extracted | ss_cold |
| DWA logic, slow corner setup slack with 5% derate | >= 0 ns | 0.408 ns | routed logic | slow Liberty |
| DWA logic, fast corner hold slack with 5% derate | >= 0 ns | 0.081 ns | routed logic | fast Liberty |
| Integrator 1 transfer error, -0.4 to +0.4 V | within +-0.5 %FS | +0.037 %FS | extracted array | ff_cold, 0.4 V |
| Largest idle tone over the DC sweep, dither mode on | <= -85 dBFS | -88.5 dBFS | model | ff_cold |

The model's SNDR by corner is 80.18 dB (tt), 81.13 dB (ss_cold), 79.87 dB (ss_hot) and 78.87 dB
(ff_cold). Over 16 fixed draws of DAC unit and adder capacitor mismatch at the kit's sigma the
SNDR spreads by 0.34 to 0.42 dB (one sigma), and its lowest draw is 79.10 dB at ss_hot, so every
draw clears 78 dB. The model's mean code agrees with the whole transistor modulator at +0.3 V
within 0.013 to 0.018 %FS at the four corners, the model always slightly higher.

The upper comparator's offset sigma read 3.73 mV in the CI of 3db1b68 and 5.18 mV in this one,
with the comparator unchanged. The sixteen dither devices and six capacitors entered the quantizer
ahead of the comparators, so every comparator now takes other draws of the same fixed seeds, and
the lower comparator moved from 3.74 to 4.42 mV and the middle one from 4.59 to 4.23 mV. The
comparator's own sigma sits near 4.3 mV, too close to the 5 mV limit for a 30-sample estimate to
pass with every draw, and the comparator needs more matching area (`doc/notes/comparator-offset-margin.md`).

## Untrimmed offset

Integrator 1's input offset over 30 fixed-seed mismatch samples at tt is reported untrimmed, mean
and 3 sigma, by the row `int1_offset`: -0.154 %FS at its worst, against the +-0.5 %FS that the DC
tracking allows. Chopping OTA1 at fs/2 removes the OTA's own offset, and what is left comes from
charge injection and the switches. Without mismatch, integrator 1's error at zero input is -0.74 mV
(-0.12 %FS) at tt in the model bench's `int1_transfer` run, and the DC tracking figures above carry
it.

## Noise budget

The model gives each term's in-band power with that term alone on, less the ideal loop's. Small
terms sit at the resolution of about 3e-11 V2 that the ideal loop's own third harmonic sets, and can
read negative; a negative figure below is printed as under that resolution. The figures come from
the `model` bench of the CI run of 1bb99b8, and the worst corner of the sndr row is ff_cold.

| Term | Plan (V2) | Model, tt (V2) | Model, ss_hot (V2) | Model, ff_cold (V2) |
|---|---|---|---|---|
| Quantization (ideal loop, harmonic included) | 0.6e-10 | 1.44e-10 | 1.46e-10 | 1.44e-10 |
| kT/C of integrator 1 | 1.3e-10 (1.6e-10 hot) | 1.44e-10 | 1.51e-10 | 1.07e-10 |
| OTA1 noise, chopped flicker and sampled white | 1.2e-10 | 0.72e-10 | 0.81e-10 | 0.60e-10 |
| Integrator 1 distortion | 0.6e-10 | 0.28e-10 | 0.06e-10 | 0.76e-10 |
| Comparator thresholds and hysteresis | part of 0.4e-10 | 0.77e-10 | 0.66e-10 | 0.85e-10 |
| Finite gain of both integrators | part of 0.4e-10 | 0.10e-10 | 0.01e-10 | 0.09e-10 |
| DAC mismatch after DWA | part of 0.4e-10 | 0.08e-10 | 0.07e-10 | 0.07e-10 |
| Clock jitter, external 10 ps | part of 0.4e-10 | under resolution | under resolution | under resolution |
| Clock jitter, clock path | | under resolution (0.08 ps) | under resolution (0.41 ps) | under resolution (0.05 ps) |
| Supply ripple, 20 mV at 10 kHz (stretch row only) | | 0.14e-10 | 0.40e-10 | under resolution |
| Settling, reference drop, input error | part of 0.4e-10 | under 0.2e-10 each | under 0.2e-10 each | under 0.2e-10 each |

The ideal loop is not free of distortion: at -6 dBFS its quantization error carries a third
harmonic near -86 dBc, so it reaches 84 dB, not the 89 dB of the plan. The comparator term holds
the thresholds as `comp_quant` finds them inside the quantizer, the outer two 11 to 15 mV from
nominal at y, and a hysteresis of at most 0.2 mV at y, the resolution of the search. The clock
path's jitter is a .noise estimate of the four stages from the phase 1 pin to p1, each stage's
noise referred to its input and divided by that input's slew (0.05 ps at ff_cold to 0.51 ps at
ss_cold), added in quadrature to the 10 ps assumed for the external clock. The supply ripple term
enters the stretch row alone; the sndr row is judged on a clean supply.

## Dither mode

With `dither_en` high, a small capacitor on each adder top plate moves y, the quantizer's input,
by a fixed amplitude up or down each clock, following one bit of a 15-bit LFSR (x^15 + x^14 + 1,
period 32767, seed 15'h0001 at reset) that steps on the same edge as the DWA pointer. The loop
shapes the dither like its quantization error, so it stays out of band, and it breaks up the
loop's idle tones and the input-correlated error that costs SNDR near -10 dBFS. The amplitude is
+-100 mV at y for a dither capacitor of a sixth of the adder's input capacitor. The model reads it
from the sizes of XCDP and XCDN in `design/quantizer.sp`. With `dither_en` low, both bottom plates
stay at vcm and the modulator behaves as without the capacitors.

The figures below come from the model bench of the CI run of 1bb99b8, which runs the model in both
modes at each corner on that corner's parameters (model only, amplitude 100 mV at y from the
schematic's capacitor sizes). The transistor modulator ran with the mode on at tt only, outside CI
(`doc/notes/dither.md`): `mod_dc` at +0.3 V, `mod_peak` at +-0.424 V and `mod_powerup` met their
rows, and the dither bit reached every comparison of the `mod_dc` run as the model's sequence has
it.

| Corner | Largest tone, fine DC sweep, on / off | SNDR at -6 dBFS, on / off | SNDR at -12 dBFS, on / off | SNDR at -40 dBFS, on / off | Overload-free, on / off |
|---|---|---|---|---|---|
| tt | -89.1 / -75.4 dBFS | 80.52 / 80.18 dB | 75.87 / 73.46 dB | 47.49 / 48.92 dB | -12.1 / -1.1 dBFS |
| ss_cold | -89.6 / -77.0 dBFS | 82.08 / 81.13 dB | 76.35 / 73.39 dB | 48.02 / 49.44 dB | -11.0 / -1.0 dBFS |
| ss_hot | -89.5 / -76.3 dBFS | 81.05 / 79.87 dB | 74.88 / 72.89 dB | 46.83 / 48.65 dB | -11.9 / -1.2 dBFS |
| ff_cold | -88.5 / -74.9 dBFS | 81.72 / 78.87 dB | 76.02 / 73.47 dB | 47.61 / 49.78 dB | -12.1 / -1.2 dBFS |

The dither lowers the largest idle tone by 11 to 14 dB and fills the dip near -11 dBFS, where it
gains 5.9 to 6.5 dB of SNDR. It costs 1.4 to 2.2 dB at -40 dBFS and 1.5 to 2.6 dB at -3 dBFS. It
also widens y. The model's overload-free level, which counts y beyond the outer threshold plus half
a step, falls to between -12.1 and -11.0 dBFS, below the -3 dBFS of the specification, and
integrator 1's largest swing over the DC sweep grows from 0.20 V to 0.30 V. With the mode on, keep
the input below -12 dBFS.

The mode is off by default (`DEFAULT_MODE` in `model/dither.py`), and the rows sndr,
overload_free and sndr_ripple are judged in the default mode. The row `dither_tone` bounds the
tone with the mode on to -85 dBFS at every corner.

## Plots

![Output spectrum](spectrum.png)

Output spectrum of the model at -6 dBFS, 6.48 kHz, 65536 clocks, Hann window, at tt and at the
corner of lowest SNDR.

![SNDR against amplitude](sndr_amplitude.png)

SNDR in 20 kHz against input amplitude from -40 to -3 dBFS in 1 dB steps, from the model bench's
table at each corner, with the dither mode on and off, the -6 dBFS test level and each mode's
overload-free level at its worst corner. Without the dither the curve is not smooth above -15 dBFS:
the 2-bit quantizer's own error carries harmonics whose level depends on the amplitude, and at
-11 dBFS the SNDR dips to 70.3 dB at tt. With the dither the dip is gone, and the curve runs
1 to 2 dB lower at small amplitudes.

![DC tracking](dc_tracking.png)

DC tracking error (mean output minus input) from the model's loop estimate over 64 clocks, with
the whole-modulator transistor runs of `mod_dc` as points and the +-0.5 %FS limit.

![OTA1 loop gain](ota1_loop_gain.png)

OTA1's differential loop gain in the integrating phase, extracted OTA1 in its integrator network.

![OTA1 layout](ota1_layout.png)

OTA1 as drawn from the kit's PCells, 6967 um2.

![Integrator 1 array layout](int1_array_layout.png)

Integrator 1's capacitor array as drawn from the kit's PCells, 201.2 by 86.5 um (17407 um2). The
six 333 fF units sit in two rows (P0 N1 P2 over N2 P1 N0) inside a ring of 14 dummy units, so each
p unit is point-symmetric to its n partner and the three DWA elements share the array's centre.
The 2 pF integrating capacitors are at the outer edges, with the switch columns between them and
the array.

The plots were made by `doc/plots.py` (`make plots`) from the folder of the CI run of 1bb99b8.

## Transistor sine against the model

`make sine-match` runs the whole transistor modulator at tt on a -6 dBFS sine at 10 kHz for 664
clocks (`mod_sine`), then feeds the model the same input samples, taken where each clock's phase 1
ends, with the model's parameters measured at tt and its noise, ripple and mismatch terms off, as
for `model_agreement`. Both code streams pass a sinc-cubed decimator by 64, and the outputs whose
window starts after the first 16 clocks are compared sample by sample. The record is
`doc/sine_match.txt`. The transistor run was made on commit efd4672 (OTA1 extracted, integrator 1
from its schematic, no dither capacitors) and took 5057 s of one core. The comparison ran on
069ff2e, the same circuit.

| Decimated sample (last clock) | Model | Transistors | Difference |
|---|---|---|---|
| 205 | 271.092 mV | 270.961 mV | +0.131 mV |
| 269 | 232.135 mV | 232.202 mV | -0.067 mV |
| 333 | 56.926 mV | 56.824 mV | +0.102 mV |
| 397 | -152.158 mV | -152.121 mV | -0.037 mV |
| 461 | -272.542 mV | -272.534 mV | -0.008 mV |
| 525 | -233.604 mV | -233.684 mV | +0.079 mV |
| 589 | -58.369 mV | -58.403 mV | +0.034 mV |
| 653 | 150.679 mV | 150.584 mV | +0.095 mV |

The largest difference is 0.131 mV (0.022 %FS), 0.079 mV rms, with a mean of +0.041 mV. The
code streams differ in 154 of the 664 clocks, because the two loops take different paths of the
same limit cycle. The model against itself with its input moved by 1 uV, which changes only the
path, differs by 0.016 mV rms, so the gap to the transistors is about five times the floor that
path alone sets, and is consistent with the model's 0.018 %FS at +0.3 V in `model_agreement`. A
transistor stream moved by one clock would read 2.4 mV rms, so the alignment of the two streams is
not in doubt. Eight decimated samples cover 1.04 periods of the input, so the comparison checks the
model's gain, offset and phase on a sine, not its in-band noise floor. A transistor SNDR still
needs at least 2048 clocks (`make sine`, 14 to 18 hours of one core) and has not been run.

## Using the IP

Drive the input from a source of 1 kohm or less per side and hold the references within the 20 ohm
that was simulated. The ladder draws 8.5 uA at tt (12 uA at ff_cold), which drops refp - refn by
0.34 mV through 20 ohm sources. Release `rst_n` in phase 1, after the bias has started. The code
is registered at the rising edge of phase 1.
