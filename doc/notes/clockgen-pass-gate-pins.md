# clockgen: skew-matching pass gate wired as a diode

The p1db and p2db paths are one inverter shorter than the p1d and p2d paths, so an always-on
pass gate is placed in each of them to match the delay. In the first version of the pass gate,
the gate and source pins of both devices were swapped (`XMN t1g s1 vdd vss` in place of
`XMN t1g vdd s1 vss`), so each device connected its drain to vdd or vss under control of the
signal. clk_edges then showed 10 ns edges on p1db and p2db at ss_cold and a phase gap of -29 ns.

The devices were rewired with the gate on the rail and the signal on the source and drain.
clk_edges now gives a pair skew of 56 ps at ss_cold and gaps of 3.7 ns in both directions.
If you copy the pass gate elsewhere, keep the kit pin order `d g s b`.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
