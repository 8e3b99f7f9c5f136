# Chopper toggle timing

Every toggle of the input chopper swaps the charge of the pair's gates between the two summing
nodes. It moves no net charge only if the summing nodes sit at nearly the same voltage when the
new phase connects.

The first divider toggled at the rising edge of phase 2, 0.5 to 1.5 ns before the DAC step lands
on the summing nodes. The second toggled as p1d falls. There, the x1 sampling switches of
integrator 2 and the adder had just injected charge into x1 (an 11 mV kick at x1 = -0.2 V), which
the floating summing nodes followed through Ci. The swap then turned that kick into charge, and
x1 grew by about 1% of itself at each toggle. In a hold-only run (phase 2 stopped, x1 at -0.2 V)
x1 drifted by 2 mV a clock, and `int1_offset` read -2.1 mV of offset with no mismatch at all.

## Fix

The divider toggles as p2d falls, in the gap after phase 2. Both sampling capacitors are off the
summing nodes there and nothing kicks x1. The same hold-only run then drifts by 0.03 mV a clock
(toward zero) and `int1_offset` reads 0.05 mV with no mismatch. The `chopper_delay` row holds the
toggle inside that gap (1.4 ns at ss_cold).

With the p1d toggle, make-before-break at the fold and top choppers, and at the booster outputs,
was tried and changed the drift by under 10%, so
all choppers stay break-before-make.

The `chop_timing` operating point at ss_cold ended in NaN on the clock buffer nodes once the
divider loaded p2d. The deck shunts every node with 1 TOhm, as the other clocked decks do.

*Source: the schematic, `int1_offset` at tt and its deck with phase 2 stopped, in work folders on
2026-12-23 during the design.*
