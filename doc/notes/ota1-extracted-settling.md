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
with an empty height between them and tail in the pair rows, and the fold chopper lies right under
the NMOS cascodes, on the fold trunks. The fold nodes now carry 34.0 fF and 28.1 fF with 0.95 fF
between them. ota1_settling at ss_cold is 65.3 ns on the layout of commit e41f39e with the bench of
that time, and 68.5 ns at commit 48d116e with the bench of main commit 7e88eb6 (chopper toggling
as p2d falls), where the schematic gives 64.3 ns.

The row is met, with 1.5 ns left. Deleted-capacitor runs on the layout of merge commit 5e2fcf7 (68.8 ns) with the new bench found
the same step:
63.8 ns with no wiring at all, 62.9 ns without the fold-node wiring and 64.4 ns without only the
fold-to-tail part. The rest of the fold-to-tail coupling comes from the pair's own drain stripes
beside its tail stripes over the tail well, which no strap order removes. More margin has to come
from the circuit (the fold-node devices or the booster), and any change there should be checked
on the extracted layout.

*Source of the figures: `signoff sim signoff/vindsm.toml ota1_settle --corner ss_cold`, with and
without `--schematic`, at the commits named; the estimated-load schematic run used the netlist of
commit 28a3853; the deleted-capacitor runs are ngspice runs of that bench's deck and extracted
netlist with the named capacitors removed. All at ss, 1.08 V, -40 C, bcs passives.*
