Integrator 1 settling after a full reference step

* 6 warm-up clocks, then one sampling phase and a phase 2 held for 500 ns
.param period=195.3125n warmup=6
.param fall1={97.65625n + 92.6n + warmup * period}
.param rise2={(warmup + 1) * period}

* DAC drive 8 ns after phase 1 falls, the decision path of the slow corner, used at every corner
.param tdac={fall1 + 8n}

* supplies, references, bias and the ladder mid tap
Vsupply vdd 0 {vdd}
Vrefp refpsrc 0 {vrefp}
Vrefn refnsrc 0 {vrefn}
Rrefp refpsrc refp 20
Rrefn refnsrc refn 20
Xbias ibias1 ibias2 vdd 0 bias
Vmid mid 0 {(vrefp + vrefn) / 2}
Rmid mid vcm 15k
XCvcm vcm 0 cap_cmim w=25.8u l=25.8u

* input at 0 V differential through 1 kOhm a side
Vin insrc 0 {vicm}
Rinp insrc inp 1k
Rinn insrc inn 1k

* free-running phases, starting inside phase 2
Vp1raw p1raw 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n {period})
Vp1draw p1draw 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 93.1n {period})
Vp2raw p2raw 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n {period})
Vp2draw p2draw 0 PULSE({vdd} 0 93.6n 0.5n 0.5n 102.2125n {period})

* stop phase 1 after the measured sample and hold the last phase 2, cutting where each phase is flat
Bp1 p1src 0 V = v(p1raw) * (time < fall1 + 2n)
Bp1b p1bsrc 0 V = {vdd} - v(p1raw) * (time < fall1 + 2n)
Bp1d p1dsrc 0 V = v(p1draw) * (time < fall1 + 3n)
Bp1db p1dbsrc 0 V = {vdd} - v(p1draw) * (time < fall1 + 3n)
Bp2 p2src 0 V = max(v(p2raw), {vdd} * (time > rise2 + 10n))
Bp2b p2bsrc 0 V = {vdd} - max(v(p2raw), {vdd} * (time > rise2 + 10n))
Bp2d p2dsrc 0 V = max(v(p2draw), {vdd} * (time > rise2 + 11n))
Bp2db p2dbsrc 0 V = {vdd} - max(v(p2draw), {vdd} * (time > rise2 + 11n))

* clock nets through 100 Ohm, with wire loads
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

* DAC drive: idle through the warm-up, then every element selected (p side to refp, n side to refn)
Vhi hisrc 0 PWL(0 0 {tdac} 0 {tdac + 0.5n} {vdd})
Vhib hibsrc 0 PWL(0 {vdd} {tdac} {vdd} {tdac + 0.5n} 0)
Vlo losrc 0 0
Vlob lobsrc 0 {vdd}
Rhi0 hisrc hi0 100
Rhi1 hisrc hi1 100
Rhi2 hisrc hi2 100
Rhib0 hibsrc hib0 100
Rhib1 hibsrc hib1 100
Rhib2 hibsrc hib2 100
Rlo0 losrc lo0 100
Rlo1 losrc lo1 100
Rlo2 losrc lo2 100
Rlob0 lobsrc lob0 100
Rlob1 lobsrc lob1 100
Rlob2 lobsrc lob2 100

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

* start both integrators at zero with their inputs at refn
.ic v(xint1.sump)={vrefn} v(xint1.sumn)={vrefn} v(xint2.sump)={vrefn} v(xint2.sumn)={vrefn}

* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12

* start the chopper divider in one state, because its latches give the operating point two solutions
.nodeset v(xchop.slave)=0 v(xchop.slaveb)={vdd} v(xchop.state)=0 v(xchop.master)={vdd} v(xchop.masterb)=0

.control
save v(x1p) v(x1n) v(hib0) v(vdd)

* stop at the end of the held phase 2, 7 clocks plus 500.5 ns
echo "ota1_settle: 6 warm-up clocks, then the reference step"
tran 0.1n 1867.6875n

* DAC switches close when hib0 crosses mid-supply
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran tclose when v(hib0)=$half fall=1
let x1 = v(x1p) - v(x1n)
* take the step from just before the DAC closes (1370.1 ns) to the end of the held phase
meas tran xstart find x1 at=1360n
meas tran xfinal find x1 at=1867.5n
let common = (v(x1p) + v(x1n)) / 2
meas tran ocm find common at=1867.5n
let tol = 1e-3 * abs(xfinal - xstart)
set tol = "$&tol"
let error = abs(x1 - xfinal)
meas tran tlast when error=$tol cross=last
let settle = (tlast - tclose) * 1e9
let step = xfinal - xstart
echo "step_v = $&step"
echo "settle_ns = $&settle"
echo "vocm = $&ocm"
.endc
.end
