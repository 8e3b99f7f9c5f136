# Modulator power-up

The whole modulator used to be simulated only with vdd present at t = 0. The `mod_powerup`
testbench starts it from a zero supply with the clocks running and counts the clocks from the
release of the logic reset until the modulator converts. The row `powerup_clocks` allows 20.

## Testbench

| Setting | Value | Reason |
|---|---|---|
| Supply ramp | 0 to vdd in 1 us, linear | The fast ramp of bias_startup |
| References, input, clocks, rst_n | Scaled with the supply | One regulator feeds them, so no pin sits above vdd while it rises |
| Clocks | Running from t = 0, 100 ohm sources, 0.5 ns edges | The system clock is present before the analog supply settles |
| Reset release | 11 us, 10 us after the ramp ends, 62.5 ns into a phase 1 | The bias_startup row allows 10 us of bias start-up after the ramp, and the release stays away from the edge that clocks the logic |
| DC input | 0.3 V (-6 dBFS) | The largest DC level of dc_tracking |
| Record | 55 clocks after the release, about 112 clocks in all | The searched clocks and the mean window below |

The count starts with the first code registered after the release, which is clock 1. The modulator
converts from clock N when all of the following hold:

- From clock N to the end of the record, every integrator 1 step agrees within 50 mV with
  a1 (u - v) of the code registered at the end of that step, the test of dac_code_agreement.
- From the phase 1 edge before clock N to the end of the record, both differential integrator
  outputs stay inside +-0.4 V, the limit of int1_swing and int2_swing.
- The triangular-window mean of the 32 codes from clock N lies within 2% of full scale of the DC
  input.

In reset the code register holds 0 while the DAC follows the comparators, so no clock before the
release can pass the first test. The 2% band is about twice the worst error of the ideal loop's
32-code mean over DC inputs of +-0.3 V (0.93% of full scale in the loop equations). A step error
that stays inside 50 mV (a DAC gain or offset error) still moves the mean by up to 0.1 V, so the
third test is not implied by the first two. `benches/powerup_post.py` searches clocks 1 to 24 and
fails the run when none of them converts.

## Results

| Corner | Clocks to convert | Mean code over 32 clocks | Error | Largest \|x1\|, \|x2\| after it |
|---|---|---|---|---|
| tt | 1 | 0.3059 V | 0.98% FS | 0.197 V |
| ss_cold | 1 | 0.3074 V | 1.23% FS | 0.189 V |

The loop was already running when reset was released. Reset holds only the DWA pointer and the
code register, and the comparators drive the DAC through the selection logic while it is held, so a
count of 1 shows that the release does not disturb the loop. How the loop came up after the ramp
shows in the integrator outputs instead. At tt both stayed inside 0.2 V through the ramp and the
wait. At ss_cold x1 reached 0.39 V while the supply rose and stayed inside 0.24 V from 1.5 us on. The transient took 590 s at tt and 469 s at ss_cold on a shared machine.

## Logic bridges before reset

The output bridge of the DWA logic drove an unknown output at vdd/2. At 0.6 V on sel and ready a
DAC driver decoded whatever its gate thresholds read and drew 26 uA of crowbar current (operating
point of one driver at tt). Unknown outputs are now driven to 0. With sel and ready low, each driver
applies code 0 on p2late through its break-before-make interlock, as it does for a late decision,
with no static current. In a run of the bridges and the d_cosim instance alone the Verilator model
gave defined outputs from t = 0, whether its inputs were low or high.

The bridges switch at half the corner's vdd and drive the corner's vdd whatever the ramp has reached,
so during the ramp the logic levels are those of a logic supply that is already up. The release
comes 10 us after the ramp, so the count does not depend on it.

## Bias loads

bias_startup now loads the bias with OTA1 (with its chopper clocked by chopgen) and OTA2 in place of
two PMOS diodes. Each OTA is closed at DC by 400 kOhm dividers that set its inputs to half its
outputs, near the 0.3 V of the integrators, and drives 2 pF a side. Its clocks run from t = 0 and
follow the supply. The clock edges move about 20% of the bias current in and out of ibias1 through
the mirror gates, so the start-up time compares the load current averaged over each clock with the
5% band.

| Figure | tt | ss_cold | ss_cold at 105 C (bcs) |
|---|---|---|---|
| Live ibias1 | 10.33 uA | 7.89 uA | 13.63 uA |
| Start-up after the 1 us ramp | 0.12 us | 0.21 us | 0.59 us |
| Start-up after the 100 us ramp | 2.66 us | 4.46 us | 2.21 us |

The CI run of commit cc0589a gave 4.52 us at ss_cold and 2.5 us at 105 C with the diode loads.

With the clocked loads the planted fault (the bias without its start-up pull-down) stopped the
100 us ramp on 'timestep too small' at ss_cold, with the core in its zero-current state, so the
internal step of that ramp is now held under 5 ns (`bias-startup-cold-wcs.md` gives the later
changes of the ceiling). The patched core then stays at 0.18 nA after the
1 us ramp and 0.32 nA after the 100 us ramp at ss_cold, and the row gets no figure.

*Source of the figures: the schematic. mod_powerup and bias_startup come from `signoff sim` runs
at tt and ss_cold in a work folder. The planted fault comes from the patched runs of `signoff run
--only faults` (stopped before its clean run) and an ngspice run of the patched 100 us ramp at
ss_cold with the 5 ns step. The bridge figures come from an operating point of one dacdrv and a
transient of the bridges with the d_cosim instance, both at tt. The ideal loop's window error comes
from the loop equations with a1 = a2 = 0.5, k1 = 2 and k2 = 1.4.*
