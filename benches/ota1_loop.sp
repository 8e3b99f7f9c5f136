OTA1 differential and common-mode loop gain in both phase networks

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

* clocks run for the transient, starting inside phase 2; their DC values set the network for AC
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

* DAC drive on in phase 2 (every element to refp on the p side)
Vhi hisrc 0 DC {vdd} PULSE({vdd} 0 93.6n 0.5n 0.5n 102.2125n 195.3125n)
Vhib hibsrc 0 DC 0 PULSE(0 {vdd} 93.6n 0.5n 0.5n 102.2125n 195.3125n)
Vlo losrc 0 DC 0
Vlob lobsrc 0 DC {vdd}
Rhi hisrc hi 100
Rhib hibsrc hib 100
Rlo losrc lo 100
Rlob lobsrc lob 100

* integrator 1 around its amplifier, the same parts as the integrator1 cell
.subckt network1 sump sumn outp outn inp inn refp refn p1 p1d p1db p2 hi hib lo lob vdd vss
XCIP sumn outp cap_cmim w=36.5u l=36.5u
XCIN sump outn cap_cmim w=36.5u l=36.5u
XCSP0 topp botp0 cap_cmim w=14.85u l=14.85u
XCSP1 topp botp1 cap_cmim w=14.85u l=14.85u
XCSP2 topp botp2 cap_cmim w=14.85u l=14.85u
XCSN0 topn botn0 cap_cmim w=14.85u l=14.85u
XCSN1 topn botn1 cap_cmim w=14.85u l=14.85u
XCSN2 topn botn2 cap_cmim w=14.85u l=14.85u
XMRP topp p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRN topn p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTP topp p2 sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMTN topn p2 sump vss sg13_lv_nmos w=8u l=0.13u ng=4
XTP0 inp botp0 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTP1 inp botp1 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTP2 inp botp2 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN0 inn botn0 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN1 inn botn1 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XTN2 inn botn2 p1d p1db vdd vss tgate wn=3u wp=6u l=0.5u
XDP0H botp0 hib refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP0L botp0 lo refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN0H botn0 hi refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN0L botn0 lob refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP1H botp1 hib refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP1L botp1 lo refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN1H botn1 hi refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN1L botn1 lob refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP2H botp2 hib refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDP2L botp2 lo refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN2H botn2 hi refn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDN2L botn2 lob refp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCP1 outp vss cparasitic c=106f
XCP2 outn vss cparasitic c=106f
XCP3 botp0 vss cparasitic c=22f
XCP4 botp1 vss cparasitic c=22f
XCP5 botp2 vss cparasitic c=22f
XCP6 botn0 vss cparasitic c=22f
XCP7 botn1 vss cparasitic c=22f
XCP8 botn2 vss cparasitic c=22f
XCP9 topp vss cparasitic c=4f
XCP10 topn vss cparasitic c=4f
XCP11 sump vss cparasitic c=4f
XCP12 sumn vss cparasitic c=4f
.ends network1

* chopper held straight for the operating point and AC
Vch1 ch1src 0 {vdd}
Vch1b ch1bsrc 0 0
Vch2 ch2src 0 0
Vch2b ch2bsrc 0 {vdd}
Rch1 ch1src chop1 100
Rch1b ch1bsrc chop1b 100
Rch2 ch2src chop2 100
Rch2b ch2bsrc chop2b 100

* amplifier with its network, the loop broken at the amplifier inputs
Xnet sump sumn outp outn inp inn refp refn p1 p1d p1db p2 hi hib lo lob vdd 0 network1
Xota gatep gaten outp outn ibias1 vcm p1 p1b p2 p2b chop1 chop1b chop2 chop2b vdd 0 ota1
Lbreakp sump gatep 1k
Lbreakn sumn gaten 1k

* DC feedback from buffered outputs, 0.3 V down, so the amplifier has an operating point
Ebufp bufp 0 outp 0 1
Ebufn bufn 0 outn 0 1
Vshp bufp fbp 0.3
Vshn bufn fbn 0.3
Ldcp fbp gaten 1k
Ldcn fbn gatep 1k

* differential test signal at the amplifier inputs
Cinjp gatep injp 1
Cinjn gaten injn 1
Vinjp injp 0 DC 0 AC 0.5
Vinjn injn 0 DC 0 AC -0.5

* next stages: integrator 2 and the adder's x1 branch (200 fF a side)
.include design/integrator2.sp
Xint2 outp outn refn vcm x2p x2n ibias2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
XA1P outp addx1p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA1N outn addx1n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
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

* integrator 2 inputs follow its outputs at DC through 1 GOhm, so its amplifier has an operating point
Ebuf2p buf2p 0 x2p 0 1
Ebuf2n buf2n 0 x2n 0 1
Vsh2p buf2p fb2p 0.3
Vsh2n buf2n fb2n 0.3
Rdc2p fb2p xint2.sumn 1G
Rdc2n fb2n xint2.sump 1G

* CMFB nodes held through large inductors by DC servos on the common mode found in the transient
Vtarget1 target1 0 {vicm}
Vtarget2 target2 0 {vicm}
Bhold1 hold1 0 V = min(max(v(xota.vsink) + 10 * ((v(outp) + v(outn)) / 2 - v(target1)), 0), {vdd})
Bhold2 hold2 0 V = min(max(v(xint2.xota.vsink) + 10 * ((v(x2p) + v(x2n)) / 2 - v(target2)), 0), {vdd})
Lhold1 hold1 xota.cmfb 1k
Lhold2 hold2 xint2.xota.cmfb 1k

* common-mode tests: the CMFB node forced through 1 F for the forward gain, or a common-mode
* current into the outputs with the node free for the return through the capacitors
Cforce xota.cmfb force 1a
Vforce force 0 DC 0 AC 0
Icmp 0 outp DC 0 AC 0
Icmn 0 outn DC 0 AC 0

.nodeset v(outp)={vicm} v(outn)={vicm} v(x2p)={vicm} v(x2n)={vicm} v(gatep)={vrefn} v(gaten)={vrefn}
+ v(sump)={vrefn} v(sumn)={vrefn}

* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12

.control
save v(outp) v(outn) v(x2p) v(x2n) v(sump) v(sumn) v(gatep) v(gaten) v(xota.cmfb) v(vdd)

* settle both CMFB loops over 8 clocks and read the common modes of the last one
echo "ota1_loop: settling the CMFB loops"
tran 0.2n 1562.5n
let common1 = (v(outp) + v(outn)) / 2
let common2 = (v(x2p) + v(x2n)) / 2
meas tran cm1 avg common1 from=1367.1875n to=1562.5n
meas tran cm2 avg common2 from=1367.1875n to=1562.5n
alter vtarget1 dc = $&cm1
alter vtarget2 dc = $&cm2

* integrating phase: p2 closed, DAC on
echo "ota1_loop: phase 2 network"
op
let ocm = (v(outp) + v(outn)) / 2
set ocm = "$&ocm"
let supply = v(vdd)
set supply = "$&supply"
ac dec 40 100k 3g
let loop = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))
let mag = db(loop)
let phase = cph(loop) * 180 / pi
meas ac ugf2 when mag=0 fall=1
set ugf2 = "$&ugf2"
meas ac ph2 find phase at=$ugf2
let pm2 = 180 + ph2
set pm2 = "$&pm2"
let ugf = ugf2 / 1e6
set ugf = "$&ugf"

* keep the integrating-phase loop gain for the datasheet
set wr_vecnames
set wr_singlescale
wrdata loop_gain.txt mag phase

* common-mode loop in the integrating phase: forward with the node forced, return with it free
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter cforce = 1
alter @vforce[acmag] = 1
ac dec 40 100k 3g
let forward = (v(outp) + v(outn)) / 2 / v(xota.cmfb)
set forward2 = $curplot
alter cforce = 1e-18
alter @vforce[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac dec 40 100k 3g
let cmloop = -{$forward2}.forward * v(xota.cmfb) / ((v(outp) + v(outn)) / 2)
let cmmag = db(cmloop)
let cmphase = cph(cmloop) * 180 / pi
meas ac cmugf2 when cmmag=0 fall=1
set cmugf2 = "$&cmugf2"
meas ac cmph2 find cmphase at=$cmugf2
let cmpm2 = 180 + cmph2
set cmpm2 = "$&cmpm2"

* hold phase: p1 closed, top plates on refn, the next stage sampling x1
echo "ota1_loop: phase 1 network"
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
alter vp1 dc = $supply
alter vp1b dc = 0
alter vp1d dc = $supply
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $supply
alter vp2d dc = 0
alter vp2db dc = $supply
alter vhi dc = 0
alter vhib dc = $supply
ac dec 40 100k 3g
let loop = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))
let mag = db(loop)
let phase = cph(loop) * 180 / pi
meas ac ugf1 when mag=0 fall=1
set ugf1 = "$&ugf1"
meas ac ph1 find phase at=$ugf1
let pm1 = 180 + ph1
set pm1 = "$&pm1"

* common-mode loop in the hold phase
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter cforce = 1
alter @vforce[acmag] = 1
ac dec 40 100k 3g
let forward = (v(outp) + v(outn)) / 2 / v(xota.cmfb)
set forward1 = $curplot
alter cforce = 1e-18
alter @vforce[acmag] = 0
alter @icmp[acmag] = 1
alter @icmn[acmag] = 1
ac dec 40 100k 3g
let cmloop = -{$forward1}.forward * v(xota.cmfb) / ((v(outp) + v(outn)) / 2)
let cmmag = db(cmloop)
let cmphase = cph(cmloop) * 180 / pi
meas ac cmugf1 when cmmag=0 fall=1
set cmugf1 = "$&cmugf1"
meas ac cmph1 find cmphase at=$cmugf1
let cmpm1 = 180 + cmph1
set cmpm1 = "$&cmpm1"

* the CMFB row takes the worse phase
set cmpm = $cmpm2
if $cmpm1 < $cmpm2
  set cmpm = $cmpm1
end
echo "cm_pm2_deg = $cmpm2"
echo "cm_pm1_deg = $cmpm1"
echo "pm_deg = $pm2"
echo "ugf_mhz = $ugf"
echo "pm_hold_deg = $pm1"
echo "cm_pm_deg = $cmpm"
echo "vocm = $ocm"
.endc
.end
