# ota benches: holding the switched-capacitor CMFB for AC

An SC CMFB node has no DC path, so the AC benches first settle it in a transient. Holding the node
through an inductor at the value read at the end of the transient put the output common mode at 0.49 V
instead of 0.6 V. The gain from the CMFB node to the output common mode is about 60 dB, so the
fraction of a millivolt of clock ripple in the read value moved the outputs by 0.1 V.

The benches now hold the node through the inductor with a DC servo that sets the output common mode
to the one averaged over the last clock of the transient. The servo output must be clamped to the
rails: unclamped, the operating point once settled with the node at -9.7 V and the gain at -54 dB.

Two more things are needed for a clean operating point. Every node that floats at DC needs a path
(integrator 2's inputs get one through 1 GOhm from its buffered outputs in ota1_loop), and nodesets
help. When the operating point fails, ngspice falls back to a transient one in which the inductors
are not shorts. That run gave vocm = 0.44 V and looked valid, so you should read vocm in every log.

*Source of the figures: the schematic, in runs of the benches named above with `signoff sim` in
work folders during the first-cut design, before commit 7b5fb2f. The rows' figures in CI are in the
README's results table.*
