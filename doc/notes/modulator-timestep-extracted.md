# mod_dc: 'timestep too small' with the extracted OTA1

With the extracted OTA1 in place of its schematic, `mod_dc` at tt and -0.21 V stopped with
'timestep too small' at 19.63 µs, 1.4 ns after phase 2 rose in clock 100, where the DAC drivers
switch. The other four levels at tt ran to the end. The same deck with every node shunted by
1 TOhm (`.option rshunt=1e12`, as the block benches already use) ran all 144 clocks and gave a
tracking error of 0.144 %FS, swings of 0.298 V and 0.257 V and 0.272 mW, with no DAC
disagreement. A shunt of 10 GOhm did not help (stopped at 5.4 µs). The shunt leaks under 0.01 fC
from a summing node over a whole run, far below one code's charge.

The cause inside the simulator was not found. It belongs with the sine run that stops in the
same way (review finding FC-4), which stays listed in `signoff/pending`.

Later: the shunt did not cure it. CI with the shunt stopped 8 of 20 runs at every corner, and the
schematic OTA1 stopped too. The deck now keeps XSPICE's trtol of 1, with which the stopped runs ran
through (note 'mod_dc: timestep too small at clock edges, mended by XSPICE's own trtol').

*Source: the extracted OTA1 (layout of commit 5e2fcf7), `signoff sim signoff/vindsm.toml mod_dc
--corner tt` and the same run deck with the shunt, in work folders on 2026-12-23.*
