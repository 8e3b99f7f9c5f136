Integrator 1 transfer at a DC input

* 4 warm-up clocks, then 12 measured clocks
.param period=195.3125n
.param vin=0
* DAC element k drives refp in the first (a) or second (b) pair of clocks of every four. The pattern
* follows vin at the five levels -0.4, -0.2, 0, 0.2 and 0.4 V, where it averages exactly to the input
* with the higher code first (the model bench gives the same patterns explicitly). The elements
* take turns at the three roles over 12 clocks, so a mismatch between drawn units does not read as
* an error of the integrator.
.param e0a=1 e0b={vin > 0.1 ? 1 : 0} e1a={vin > -0.3 ? 1 : 0} e1b=0
.param e2a={vin > 0.1 ? 1 : 0} e2b={abs(vin) < 0.1 || vin > 0.3 ? 1 : 0}

* supplies, references, bias and the ladder mid tap
Vsupply vdd 0 {vdd}
Vrefp refpsrc 0 {vrefp}
Vrefn refnsrc 0 {vrefn}
Rrefp refpsrc refp 20
Rrefn refnsrc refn 20
Vfull full 0 {vrefp - vrefn}
Xbias ibias1 ibias2 vdd 0 bias
Vmid mid 0 {(vrefp + vrefn) / 2}
Rmid mid vcm 15k
XCvcm vcm 0 cap_cmim w=25.8u l=25.8u

* differential DC input through 1 kOhm a side
Vinp inpsrc 0 {vicm + vin / 2}
Vinn innsrc 0 {vicm - vin / 2}
Rinp inpsrc inp 1k
Rinn innsrc inn 1k

* free-running phases, starting inside phase 2
Vp1 p1src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n {period})
Vp1b p1bsrc 0 PULSE({vdd} 0 97.65625n 0.5n 0.5n 92.1n {period})
Vp1d p1dsrc 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 93.1n {period})
Vp1db p1dbsrc 0 PULSE({vdd} 0 97.65625n 0.5n 0.5n 93.1n {period})
Vp2 p2src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n {period})
Vp2b p2bsrc 0 PULSE(0 {vdd} 92.6n 0.5n 0.5n 102.2125n {period})
Vp2d p2dsrc 0 PULSE({vdd} 0 93.6n 0.5n 0.5n 102.2125n {period})
Vp2db p2dbsrc 0 PULSE(0 {vdd} 93.6n 0.5n 0.5n 102.2125n {period})
Rp1 p1src p1 100
Rp1b p1bsrc p1b 100
Rp1d p1dsrc p1d 100
Rp1db p1dbsrc p1db 100
Rp2 p2src p2 100
Rp2b p2bsrc p2b 100
Rp2d p2dsrc p2d 100
Rp2db p2dbsrc p2db 100
XCW1 p1 0 cparasitic c=50f
XCW2 p1b 0 cparasitic c=50f
XCW3 p1d 0 cparasitic c=50f
XCW4 p1db 0 cparasitic c=50f
XCW5 p2 0 cparasitic c=50f
XCW6 p2b 0 cparasitic c=50f
XCW7 p2d 0 cparasitic c=50f
XCW8 p2db 0 cparasitic c=50f

* DAC codes that average to the input over four clocks, so x1 moves only by the integrator's
* own error. The drive comes 3 ns into phase 2, the decision path of the typical corner.
Vwindow window 0 PULSE(0 {vdd} 198.3n 0.5n 0.5n 90.6n {period})
Vpair pair 0 PULSE(0 1 100n 0.1n 0.1n {2 * period - 0.2n} {4 * period})
Vturn0 turn0 0 PULSE(0 1 100n 0.1n 0.1n {4 * period - 0.2n} {12 * period})
Vturn1 turn1 0 PULSE(0 1 {100n + 4 * period} 0.1n 0.1n {4 * period - 0.2n} {12 * period})
Vturn2 turn2 0 PULSE(0 1 {100n + 8 * period} 0.1n 0.1n {4 * period - 0.2n} {12 * period})
Brole0 role0 0 V = {e0a} * v(pair) + {e0b} * (1 - v(pair))
Brole1 role1 0 V = {e1a} * v(pair) + {e1b} * (1 - v(pair))
Brole2 role2 0 V = {e2a} * v(pair) + {e2b} * (1 - v(pair))
Bhi0 hi0src 0 V = v(window) * (v(turn0) * v(role0) + v(turn1) * v(role1) + v(turn2) * v(role2))
Bhi1 hi1src 0 V = v(window) * (v(turn0) * v(role1) + v(turn1) * v(role2) + v(turn2) * v(role0))
Bhi2 hi2src 0 V = v(window) * (v(turn0) * v(role2) + v(turn1) * v(role0) + v(turn2) * v(role1))
Bhib0 hib0src 0 V = {vdd} - v(hi0src)
Bhib1 hib1src 0 V = {vdd} - v(hi1src)
Bhib2 hib2src 0 V = {vdd} - v(hi2src)
Blo0 lo0src 0 V = v(window) - v(hi0src)
Blo1 lo1src 0 V = v(window) - v(hi1src)
Blo2 lo2src 0 V = v(window) - v(hi2src)
Blob0 lob0src 0 V = {vdd} - v(lo0src)
Blob1 lob1src 0 V = {vdd} - v(lo1src)
Blob2 lob2src 0 V = {vdd} - v(lo2src)
Rhi0 hi0src hi0 100
Rhib0 hib0src hib0 100
Rlo0 lo0src lo0 100
Rlob0 lob0src lob0 100
Rhi1 hi1src hi1 100
Rhib1 hib1src hib1 100
Rlo1 lo1src lo1 100
Rlob1 lob1src lob1 100
Rhi2 hi2src hi2 100
Rhib2 hib2src hib2 100
Rlo2 lo2src lo2 100
Rlob2 lob2src lob2 100

.include design/integrator1.sp
.include design/integrator2.sp

* chopper clock, toggling as p2d falls, as in the modulator
Xchop p2db p2d chop1 chop1b chop2 chop2b vdd 0 chopgen

* integrator 1, loaded by integrator 2 and by the adder's x1 branch (200 fF a side)
Xint1 inp inn refp refn vcm x1p x1n ibias1 p1 p1b p1d p1db p2 p2b
+ hi0 hib0 lo0 lob0 hi1 hib1 lo1 lob1 hi2 hib2 lo2 lob2 chop1 chop1b chop2 chop2b vdd 0 integrator1
Xint2 x1p x1n refn vcm x2p x2n ibias2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
XA1P x1p addx1p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA1N x1n addx1n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XR1P addx1p vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XR1N addx1n vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XCA1P refn addx1p cap_cmim w=11.5u l=11.5u
XCA1N refn addx1n cap_cmim w=11.5u l=11.5u

* adder's x2 branch (140 fF a side) on integrator 2
XA2P x2p addx2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA2N x2n addx2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2P addx2p vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2N addx2n vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XCA2P refn addx2p cap_cmim w=9.6u l=9.6u
XCA2N refn addx2n cap_cmim w=9.6u l=9.6u

* start each CMFB node at its DC value, set through 1 GOhm by a servo on the output common mode
* (the path is far too slow to matter in the transient)
Bstart1 start1 0 V = min(max(v(xint1.xota.vsink) + 10 * ((v(x1p) + v(x1n)) / 2 - v(vcm)), 0), {vdd})
Bstart2 start2 0 V = min(max(v(xint2.xota.vsink) + 10 * ((v(x2p) + v(x2n)) / 2 - v(vcm)), 0), {vdd})
Rstart1 start1 xint1.xota.cmfb 1G
Rstart2 start2 xint2.xota.cmfb 1G

* close each integrator at DC through 10 GOhm from its outputs 0.3 V down, so that a mismatch
* sample starts near zero instead of at the rail where the open-loop operating point puts it
* (the path moves x1 by under 0.02 mV over the 16 measured clocks)
Ebufp bufp 0 x1p 0 1
Ebufn bufn 0 x1n 0 1
Vshp bufp fbp 0.3
Vshn bufn fbn 0.3
Rdcp fbp xint1.sumn 10G
Rdcn fbn xint1.sump 10G
Ebuf2p buf2p 0 x2p 0 1
Ebuf2n buf2n 0 x2n 0 1
Vsh2p buf2p fb2p 0.3
Vsh2n buf2n fb2n 0.3
Rdc2p fb2p xint2.sumn 10G
Rdc2n fb2n xint2.sump 10G
.nodeset v(x1p)={vicm} v(x1n)={vicm} v(x2p)={vicm} v(x2n)={vicm}
+ v(xint1.sump)={vrefn} v(xint1.sumn)={vrefn} v(xint2.sump)={vrefn} v(xint2.sumn)={vrefn}

* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12

* start the chopper divider in one state, because its latches give the operating point two solutions
.nodeset v(xchop.slave)=0 v(xchop.slaveb)={vdd} v(xchop.state)=0 v(xchop.master)={vdd} v(xchop.masterb)=0

.control
save v(x1p) v(x1n) v(full)

echo "int1_transfer: 4 warm-up clocks, then 12 clocks at a DC input"
tran 0.1n 3.23u 0 2n

* x1 at the end of phase 2 of clocks 4 and 16, in the same chopper state and DAC code
let x1 = v(x1p) - v(x1n)
meas tran xfirst find x1 at=871.25n
meas tran xlast find x1 at=3215n
let drift = xlast - xfirst

* x1 moves by a1 = Cs / Ci = 0.5 times the input minus the DAC level each clock
let error = drift / (0.5 * 12)
meas tran fullscale find v(full) at=3215n
let error_pct = 100 * error / fullscale
echo "drift_v = $&drift"
echo "error_v = $&error"
echo "error_pct = $&error_pct"
.endc
.end
