# Integrator 1 transfer for the model

The model takes integrator 1's offset, gain error and second- and third-order terms from
`benches/int1_transfer.sp`, which runs integrator 1 with integrator 2, the adder loads and the
chopper at one DC input for 4 warm-up and 12 measured clocks. The DAC pattern averages exactly to
the input over four clocks, and the three elements take turns at its three roles over twelve, so
x1 moves only by the integrator's own error. Its drift over the 12 clocks, divided by a1 = 0.5 and
12, is the error that integrator 1 adds to its input. The model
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

## Failure: drawn units read as distortion

With integrator 1's capacitor array drawn and extracted, the units of the three elements differ by
up to 0.64 fF (0.19%), from the straps that cross the top-plate tabs (`int1-array-layout.md`). Each
element then had its own duty in each level's fixed pattern, so the unit mismatch moved the error by
level. At tt the errors were -0.056, +0.260, +0.048, +0.081 and -0.116 mV from -0.4 to +0.4 V, and
the model bench at tt read HD2 at -77.8 dBc, HD3 at -77.2 dBc, a distortion term of 1.25e-9 V2 and
`sndr_db` at 73.9 dB (`signoff sim signoff/vindsm.toml model --corner tt`, outside CI, at commit
3fd4a68).

## Fix

The deck now rotates the three roles of the pattern among the elements in three blocks of four
clocks and measures over the twelve, so every element has the same duty at every level. A
mismatch between the units is the DWA's to shape and the model's DAC mismatch term's to carry. The
run is 16 clocks in place of 12. At tt with the array extracted the errors are -0.007, +0.092,
+0.048, +0.132 and +0.103 mV from -0.4 to +0.4 V (`signoff sim signoff/int1_array.toml
int1_transfer --corner tt --at vin=...`, OTA1 as its schematic).

The deck also chooses the patterns from vin when it is run alone, so `signoff/int1_array.toml`
runs it at the five levels as its row `int1_transfer_error`.
