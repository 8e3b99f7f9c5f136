# The model's sndr figure carried the supply ripple

## Seen

In the `model` bench, `sndr_db` and `sndr_ripple_db` printed the same value at every corner (79.9973
dB both at tt, `signoff sim` of model on the model-match branch, 2026-12-25). The sndr row is the
SNDR at -6 dBFS on a clean supply, and the stretch row the same with 20 mV of 10 kHz ripple.

## Cause

`model_parameters` set the ripple amplitude to the stretch row's 20 mV beside the ripple gain from
`int1_transfer`, so every figure run on the corner's parameters had the ripple tone in band: the
sine run of the sndr row, the DC sweep and the 16 mismatch draws. `figures.sndr_ripple_db` sets the
same amplitude again, so the two figures could not differ. The sndr row was therefore judged with a
term it does not hold (`term_ripple_v2`, 2.8e-11 V2 at ss_hot in the CI of 6d2c4c6).

## Fix

The corner's parameters carry the ripple gain alone, with no ripple amplitude, and only
`sndr_ripple_db` and the ripple term add the 20 mV. `parameters.json` in the run folder now holds an
amplitude of zero.
