# ota1: settling at ss_cold lost on the first chopper layout

The first layout of the chopper-stabilised OTA1 (commit 99056ad) settled in 74.95 ns at ss_cold on
its extracted netlist, over the 70 ns of `ota1_settling`. The schematic without wire loads gives
64.3 ns and the schematic with the netlist's estimated wire loads 62.8 ns.

The cause was the wiring on the fold nodes. Magic put 45.5 fF on folda and 36.7 fF on foldb, where
the schematic estimated 7 fF, and 11.9 fF of it lay between the two fold nodes, which a
differential step sees twice. The fold and sink rows had their folda and foldb straps at
neighbouring heights over the whole length of the interleaved islands, and the fold chopper sat
beside the NMOS cascodes, so both fold nodes ran side by side to it.

The settling time moves in steps, because the 0.1 % band is crossed on a ringing lobe. With the
wiring capacitors of one group of nets deleted from the extracted netlist of an intermediate
layout (69.7 ns), the ss_cold deck gave 63.7 ns without the fold-node wiring, 65.2 ns without only
the 9 fF between the fold nodes and tail, and 95.4 ns without the booster nets' wiring. A few fF on
the fold nodes are therefore worth several ns.

The fix was in the layout. The fold straps are now separated by a tail or vss strap in every row,
and the fold chopper lies right under the NMOS cascodes, on the fold trunks. The fold nodes now
carry 36.5 fF and 30.5 fF with 0.9 fF between them, and ss_cold settles in 65.3 ns (commit
e41f39e), 4.7 ns inside the limit. The design keeps less margin here than the schematic suggests,
so a change of the fold-node devices or of the booster should be checked on the extracted layout.

*Source of the figures: `signoff sim signoff/vindsm.toml ota1_settle --corner ss_cold`, with and
without `--schematic`, at the commits named; the estimated-load schematic run used the netlist of
commit 28a3853; the deleted-capacitor runs are ngspice runs of that bench's deck and extracted
netlist with the named capacitors removed. All at ss, 1.08 V, -40 C, bcs passives.*
