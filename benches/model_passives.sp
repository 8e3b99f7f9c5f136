Capacitors and ladder current for the behavioural model

* DAC unit and integrating capacitor of integrator 1, each driven at 1 MHz
Vunit unit 0 DC 0 AC 1
XCU unit 0 cap_cmim w=14.85u l=14.85u
Vint integ 0 DC 0 AC 1
XCI integ 0 cap_cmim w=36.5u l=36.5u

* ladder from the references through their 20 Ohm sources
Vrefp refp_src 0 {vrefp}
Rrefp refp_src refp 20
Vrefn refn_src 0 {vrefn}
Rrefn refn_src refn 20
Xladder refp refn thhi thlo vcm 0 ladder

.control
op
let ladder = -i(vrefp)
let ladder_ua = 1e6 * ladder
let drop = 40 * ladder
echo "ladder_ua = $&ladder_ua"
echo "reference_drop_v = $&drop"
ac lin 1 1e6 1e6
let unit = abs(i(vunit)) / (2 * pi * 1e6)
let integrating = abs(i(vint)) / (2 * pi * 1e6)
let unit_ff = 1e15 * unit
let integrating_ff = 1e15 * integrating
echo "unit_ff = $&unit_ff"
echo "integrating_ff = $&integrating_ff"
.endc
.end
