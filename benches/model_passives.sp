Capacitors and ladder current for the behavioural model

* DAC unit and integrating capacitor of integrator 1 as drawn there, each driven at 1 MHz
.param unit_w=14.85u unit_l=14.85u integrating_w=36.5u integrating_l=36.5u
Vunit unit 0 DC 0 AC 1
XCU unit 0 cap_cmim w={unit_w} l={unit_l}
Vint integ 0 DC 0 AC 1
XCI integ 0 cap_cmim w={integrating_w} l={integrating_l}

* adder input capacitor and dither capacitor of the quantizer, sizes given by the model bench from
* the schematic (no defaults, so that a run without them stops on the undefined parameter)
Vadder adder 0 DC 0 AC 1
XCA adder 0 cap_cmim w={adder_w} l={adder_l}
Vdither dither 0 DC 0 AC 1
XCD dither 0 cap_cmim w={dither_w} l={dither_l}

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
let adder_ff = 1e15 * abs(i(vadder)) / (2 * pi * 1e6)
let dither_ff = 1e15 * abs(i(vdither)) / (2 * pi * 1e6)
echo "adder_ff = $&adder_ff"
echo "dither_ff = $&dither_ff"
.endc
.end
