OTA1 noise at the summing nodes of integrator 1 in its integrating phase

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
Vin insrc 0 DC {vicm} AC 1
Rinp insrc inp 1k
Rinn insrc inn 1k

* clocks run for the transient, starting inside phase 2; their DC values set the network for .noise
Vp1 p1src 0 DC 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
Vp1b p1bsrc 0 DC {vdd} PULSE({vdd} 0 97.65625n 0.5n 0.5n 92.1n 195.3125n)
Vp1d p1dsrc 0 DC 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 93.1n 195.3125n)
Vp1db p1dbsrc 0 DC {vdd} PULSE({vdd} 0 97.65625n 0.5n 0.5n 93.1n 195.3125n)
Vp2 p2src 0 DC {vdd} PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
Vp2b p2bsrc 0 DC 0 PULSE(0 {vdd} 92.6n 0.5n 0.5n 102.2125n 195.3125n)
Vp2d p2dsrc 0 DC {vdd} PULSE({vdd} 0 93.6n 0.5n 0.5n 102.2125n 195.3125n)
Vp2db p2dbsrc 0 DC 0 PULSE(0 {vdd} 93.6n 0.5n 0.5n 102.2125n 195.3125n)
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

* chopper held straight: in one state .noise sees every device, and the post script applies the chopping
Vch1 ch1src 0 {vdd}
Vch1b ch1bsrc 0 0
Vch2 ch2src 0 0
Vch2b ch2bsrc 0 {vdd}
Rch1 ch1src chop1 100
Rch1b ch1bsrc chop1b 100
Rch2 ch2src chop2 100
Rch2b ch2bsrc chop2b 100

* DAC drive in phase 2, every element to refp on the p side
Vhi hisrc 0 DC {vdd} PULSE({vdd} 0 93.6n 0.5n 0.5n 102.2125n 195.3125n)
Vhib hibsrc 0 DC 0 PULSE(0 {vdd} 93.6n 0.5n 0.5n 102.2125n 195.3125n)
Vlo losrc 0 DC 0
Vlob lobsrc 0 DC {vdd}
Rhi hisrc hi 100
Rhib hibsrc hib 100
Rlo losrc lo 100
Rlob lobsrc lob 100

.include design/integrator1.sp
.include design/integrator2.sp

* integrator 1, loaded by integrator 2 and by the adder's x1 branch (200 fF a side)
Xint1 inp inn refp refn vcm x1p x1n ibias1 p1 p1b p1d p1db p2 p2b
+ hi hib lo lob hi hib lo lob hi hib lo lob chop1 chop1b chop2 chop2b vdd 0 integrator1
Xint2 x1p x1n refn vcm x2p x2n ibias2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
XA1P x1p addx1p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA1N x1n addx1n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XR1P addx1p vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XR1N addx1n vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XCA1P refn addx1p cap_cmim w=11.5u l=11.5u
XCA1N refn addx1n cap_cmim w=11.5u l=11.5u
XA2P x2p addx2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA2N x2n addx2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2P addx2p vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2N addx2n vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XCA2P refn addx2p cap_cmim w=9.6u l=9.6u
XCA2N refn addx2n cap_cmim w=9.6u l=9.6u

* summing nodes follow the outputs 0.3 V down at DC through noiseless 1 GOhm, so each amplifier
* has an operating point while the capacitive loop is closed for .noise
Ebufp bufp 0 x1p 0 1
Ebufn bufn 0 x1n 0 1
Vshp bufp fbp 0.3
Vshn bufn fbn 0.3
Rdcp fbp xint1.sumn 1G noisy=0
Rdcn fbn xint1.sump 1G noisy=0
Ebuf2p buf2p 0 x2p 0 1
Ebuf2n buf2n 0 x2n 0 1
Vsh2p buf2p fb2p 0.3
Vsh2n buf2n fb2n 0.3
Rdc2p fb2p xint2.sumn 1G noisy=0
Rdc2n fb2n xint2.sump 1G noisy=0

* CMFB nodes held through large inductors by DC servos on the common mode found in the transient
Vtarget1 target1 0 {vicm}
Vtarget2 target2 0 {vicm}
Bhold1 hold1 0 V = min(max(v(xint1.xota.vsink) + 10 * ((v(x1p) + v(x1n)) / 2 - v(target1)), 0), {vdd})
Bhold2 hold2 0 V = min(max(v(xint2.xota.vsink) + 10 * ((v(x2p) + v(x2n)) / 2 - v(target2)), 0), {vdd})
Lhold1 hold1 xint1.xota.cmfb 1k
Lhold2 hold2 xint2.xota.cmfb 1k

.nodeset v(x1p)={vicm} v(x1n)={vicm} v(x2p)={vicm} v(x2n)={vicm}
+ v(xint1.sump)={vrefn} v(xint1.sumn)={vrefn} v(xint2.sump)={vrefn} v(xint2.sumn)={vrefn}

* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12

.control

* settle both CMFB loops over 8 clocks and read the common modes of the last one
echo "ota1_noise: settling the CMFB loops"
tran 0.2n 1562.5n
let common1 = (v(x1p) + v(x1n)) / 2
let common2 = (v(x2p) + v(x2n)) / 2
meas tran cm1 avg common1 from=1367.1875n to=1562.5n
meas tran cm2 avg common2 from=1367.1875n to=1562.5n
alter vtarget1 dc = $&cm1
alter vtarget2 dc = $&cm2

* operating point in phase 2
op
let ocm = (v(x1p) + v(x1n)) / 2
let offset = v(xint1.sump) - v(xint1.sumn)
echo "vocm = $&ocm"
echo "vsum_diff = $&offset"

* noise of every device at the differential summing node, in V2/Hz (KLU stays off: it breaks .noise)
echo "ota1_noise: .noise from 10 Hz to 10 GHz"
set sqrnoise
noise v(xint1.sump, xint1.sumn) vin dec 40 10 10g 1
setplot noise1
set filetype = ascii
write ota1_noise.raw
.endc
.end
