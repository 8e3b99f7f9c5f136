# Integrator 1 transfer for the model

The model takes integrator 1's offset, gain error and second- and third-order terms from
`benches/int1_transfer.sp`, which runs integrator 1 with integrator 2, the adder loads and the
chopper at one DC input for 4 warm-up and 8 measured clocks. The DAC pattern averages exactly to
the input over four clocks, so x1 moves only by the integrator's own error. Its drift over the
8 clocks, divided by a1 = 0.5 and 8, is the error that integrator 1 adds to its input. The model
bench fits five levels from -0.4 to +0.4 V.

## Failure: code patterns read as distortion

The first cut held the code constant at +0.2 V and -0.2 V and toggled it at the other three
levels, with the lower code first at -0.4 V and the higher code first elsewhere. The cubic through
the five errors gave c2 = -3.5e-4 /V and c3 = 1.6e-3 /V2 (HD2 near -85 dBc and HD3 near -89 dBc
at -6 dBFS), the distortion term came to 3.2e-10 V2, and `sndr_db` read 77.2 dB at tt and 77.98 dB at ss_hot (model bench runs
outside CI).

Runs at tt outside CI showed two causes.

- Rotating which elements carry the code moved the error by under 0.1 uV, so the runs are
  repeatable and element-blind. At +0.2 V a toggled code (count 3 and 1) read -0.649 mV against
  -0.765 mV for the held one: the error depends on the size of integrator 1's steps.
- With the lower code first, x1 swings up to +0.2 V within the pattern, and with the higher code
  first down to -0.2 V. Integrator 1's finite gain leaks x1 by about 1.4e-4 of its value a clock,
  so the direction of the excursion alone moved the error by about 0.1 mV. At -0.4 V the error read
  -0.886 mV with the lower code first and -0.773 mV with the higher code first.

Input sampling is not among the causes. The bottom plates sit within 0.1 uV of the input at the
end of phase 1 at -0.4, 0 and +0.4 V, and doubling the input switches moved the errors by
7.3 uV at most.

## Fix

Every level now toggles its code with the higher code first, by one step (0.4 V of DAC) at -0.4, 0
and +0.4 V and by two steps at -0.2 and +0.2 V, and the fit gives each of the two step sizes its own
offset. At tt the five errors are -0.773, -0.679, -0.723, -0.649 and -0.673 mV from -0.4 to
+0.4 V, and the fit gives c2 = -5e-7 /V and c3 = 4.0e-4 /V2, that is HD2 below -140 dBc and HD3
near -101 dBc at -6 dBFS. The term is an estimate from DC levels, which cannot show how the error
depends on the input's history.

## With the array drawn

The deck now chooses the same patterns from vin when it is run alone, so `signoff/int1_array.toml`
runs it at the five levels as its row `int1_transfer_error`. With the capacitor array extracted the
estimated plate loads are gone from the schematic, and at tt the errors are -0.056 to +0.260 mV
(`int1-array-layout.md`, OTA1 as its schematic). The model bench runs the same deck with both
drawn blocks extracted.
