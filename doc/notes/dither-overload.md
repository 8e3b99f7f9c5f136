# Dither: the overload-free level falls below -3 dBFS

With the dither mode on at 100 mV, the model's overload-free level is -12.4 dBFS at tt and -9.5 to
-11.4 dBFS at the other corners (parameters of the model bench in the CI run of 3db1b68, model
only). The overload_free row needs -3 dBFS. Without the dither it is -0.9 to -1.2 dBFS.

## Cause

The overload check counts a clock in which |y| at the comparators passes the outer threshold plus
half a step (0.8 V). The dither is part of y, and the loop also feeds it back, so the integrators
carry it shaped: the sum u + 2 x1 + 1.4 x2 without the dither reaches 0.8 V from -7.4 dBFS at
100 mV. A smaller amplitude does not restore the margin: at tt the level is -4.8 dBFS at 50 mV and
-8.0 dBFS at 75 mV, while the largest idle tone is then -77.8 and -81.1 dBFS, above the -85 dBFS of
the dither_tone row. The loop does not become unstable. At 100 mV the SNDR is 83.6 dB at -3 dBFS
and 82.4 dB at -2 dBFS, and y crosses 0.8 V in 0.03% of the clocks at -6 dBFS.

## Fix

None in the loop yet. The mode stays off by default (`DEFAULT_MODE` in `model/dither.py`), so the
locked rows are judged without it, and the model bench prints the overload-free level with the
mode on as `overload_free_on_dbfs`, searched from -30 dBFS. Turning the mode on by default needs a
loop whose y keeps its margin with the dither, for example a smaller x1 and x2 feedforward with
the quantizer scaled to match, which has not been tried.
