vindsm power-up from a supply ramp with the clocks running
.include design/integrator1.sp
.include design/integrator2.sp
.include design/quantizer.sp
.include design/vindsm.sp

.param vin=0.3
.param period=195.3125n
.param dither=0

* 1 us supply ramp, the fast ramp of bias_startup
* The references, the input and the clock and reset drivers follow the supply, as they do when one
* regulator feeds them all, so no pin sits above vdd while it rises.
.param ramp=1u

* Reset is released 10 us after the ramp, the start-up time that the bias_startup row allows, so
* the count starts with the bias live at any corner that meets that row. The release falls 62.5 ns
* into a phase 1, away from the edge that clocks the logic.
.param release={ramp + 10u}

* 55 clocks follow the release: SEARCH_CLOCKS + WINDOW_CLOCKS - 1 of benches/powerup_post.py,
* which fails a shorter run
.param after=55
.csparam stop={release + (after + 1) * period}

* supply ramp and references
vsupply vdd 0 PWL(0 0 {ramp} {vdd})
brefp refp_src 0 V = {vrefp} * v(vdd) / {vdd}
rrefp refp_src refp 20
brefn refn_src 0 V = {vrefn} * v(vdd) / {vdd}
rrefn refn_src refn 20

* differential DC input, 1 kohm per side
vin_set vin_set 0 {vin}
binp inp_src 0 V = ({vicm} + {vin} / 2) * v(vdd) / {vdd}
rinp inp_src inp 1k
binn inn_src 0 V = ({vicm} - {vin} / 2) * v(vdd) / {vdd}
rinn inn_src inn 1k

* two-phase clock from t = 0, 100 ohm sources
vphi1_shape phi1_shape 0 PULSE(0 1 0 0.5n 0.5n 92.1n {period})
bphi1 phi1_src 0 V = v(vdd) * v(phi1_shape)
rphi1 phi1_src phi1 100
vphi2_shape phi2_shape 0 PULSE(0 1 {period/2} 0.5n 0.5n 92.1n {period})
bphi2 phi2_src 0 V = v(vdd) * v(phi2_shape)
rphi2 phi2_src phi2 100

* logic reset
vreset_shape reset_shape 0 PWL(0 0 {release} 0 {release + 0.5n} 1)
breset rst_src 0 V = v(vdd) * v(reset_shape)
rreset rst_src rst_n 100

* dither mode, 1 ties dither_en to vdd and 0 to ground. The mode is off by default, because
* with it the overload-free level falls below -3 dBFS (doc/notes/dither-overload.md).
edither dither_en 0 vdd 0 {dither}

xdut inp inn refp refn phi1 phi2 rst_n dither_en code1 code0 vdd 0 vindsm
ccode1 code1 0 5f
ccode0 code0 0 5f

.control
save v(phi1) v(rst_n) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vin_set) v(vdd)
* XSPICE devices drop trtol to 1; set it back to the default
set xtrtol=7
* KLU at the project's reltol of 1e-4, where mod_dc uses 1e-3 (doc/notes/modulator-run-time.md)
* With 1e-3 and OTA1's extracted netlist the run at tt stopped on 'timestep too small' half a clock
* before its end; with 1e-4 it ran through in the same time.
option klu
tran 4n $&stop uic
rusage trantime
set wr_vecnames
set wr_singlescale
wrdata powerup.txt v(phi1) v(rst_n) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vin_set) v(vdd)
.endc
.end
