vindsm whole modulator at a DC input
.include design/integrator1.sp
.include design/integrator2.sp
.include design/quantizer.sp
.include design/vindsm.sp

.param vin=0
.param period=195.3125n
.param dither=0
* 12 settling clocks and 64 measured steps of integrator 1 need SETTLE_CLOCKS + WINDOW_CLOCKS + 1
* phase 1 edges (benches/mod_post.py, which fails a run that is shorter); the run holds one more
.param clocks=77
.csparam stop={(clocks + 1) * period}

* supply and references
vsupply vdd 0 {vdd}
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 20
vrefn refn_src 0 {vrefn}
rrefn refn_src refn 20

* differential DC input, 1 kohm per side
vin_set vin_set 0 {vin}
vinp inp_src 0 {vicm + vin/2}
rinp inp_src inp 1k
vinn inn_src 0 {vicm - vin/2}
rinn inn_src inn 1k

* two-phase clock, 100 ohm sources
vphi1 phi1_src 0 PULSE(0 {vdd} 0 0.5n 0.5n 92.1n {period})
rphi1 phi1_src phi1 100
vphi2 phi2_src 0 PULSE(0 {vdd} {period/2} 0.5n 0.5n 92.1n {period})
rphi2 phi2_src phi2 100

* logic reset for the first clock
vreset rst_src 0 PWL(0 0 150n 0 150.5n {vdd})
rreset rst_src rst_n 100

* dither mode, 1 ties dither_en to vdd and 0 to ground. The mode is off by default, because
* with it the overload-free level falls below -3 dBFS (doc/notes/dither-overload.md).
edither dither_en 0 vdd 0 {dither}

xdut inp inn refp refn phi1 phi2 rst_n dither_en code1 code0 vdd 0 vindsm
ccode1 code1 0 5f
ccode0 code0 0 5f

* 1 TOhm from every node to ground, added against the 'timestep too small' stops; it did not cure
* them (doc/notes/modulator-timestep-trtol.md), and it leaks under 0.01 fC from a summing node in a
* run. The runs that showed the cure had it.
.option rshunt=1e12

.control
save v(phi1) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vin_set) v(vdd) i(vsupply) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xquant.bottom_dp) v(xdut.xquant.bottom_dn)
* XSPICE devices drop trtol to 1, and the deck keeps that. With trtol set back to 7, 8 of the 20
* runs of CI with the chopper-stabilised OTA1 stopped on 'timestep too small' 0.5 to 1.5 ns after a
* clock edge; with trtol 1 the four runs that had stopped ran through, at twice the time points
* (doc/notes/modulator-timestep-trtol.md).
* reltol 1e-3, KLU and the 4 ns step below cut the run time; at tt and vin 0.18 V reltol 1e-3 gave
* the code stream of reltol 1e-4 over 90 clocks, and the 4 ns step the same mean code with no DAC
* disagreement (doc/notes/modulator-run-time.md)
option reltol=1e-3 klu
* The switched-capacitor nodes have no DC path, so the run starts from zero as at power-up
tran 4n $&stop uic
rusage trantime
rusage tranpoints
set wr_vecnames
set wr_singlescale
* 15 digits keep apart the time points that trtol 1 places within 1e-14 s at some edges
set numdgt=15
* The dither bottom plates serve benches/dither_alignment.py, outside CI
wrdata modulator.txt v(phi1) v(code1) v(code0) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vin_set) v(vdd) i(vsupply) v(refp_src) i(vrefp) v(refn_src) i(vrefn) v(xdut.xquant.bottom_dp) v(xdut.xquant.bottom_dn)
.endc
.end
