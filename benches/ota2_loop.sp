OTA2 differential and common-mode loop gain in both phase networks

* supplies, references, bias and the ladder mid tap
Vsupply vdd 0 {vdd}
Vrefp refpsrc 0 {vrefp}
Vrefn refnsrc 0 {vrefn}
Rrefp refpsrc refp 20
Rrefn refnsrc refn 20
Xbias ibias1 ibias2 vdd 0 bias
* OTA1's bias diode loads the first output
XMD1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4
Vmid mid 0 {(vrefp + vrefn) / 2}
Rmid mid vcm 15k
XCvcm vcm 0 cap_cmim w=25.8u l=25.8u

* x1 at 0 V, standing in for integrator 1 as it holds in phase 1
Vx1 x1src 0 {vicm}
Rx1p x1src x1p 1k
Rx1n x1src x1n 1k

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

* integrator 2 around its amplifier, the same parts as the integrator2 cell
.subckt network2 sump sumn outp outn x1p x1n refn p1 p1d p1db p2 p2d p2db vdd vss
XCIP sumn outp cap_cmim w=36.5u l=36.5u
XCIN sump outn cap_cmim w=36.5u l=36.5u
XCSP topp botp cap_cmim w=25.8u l=25.8u
XCSN topn botn cap_cmim w=25.8u l=25.8u
XMRP topp p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRN topn p1 refn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTP topp p2 sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMTN topn p2 sump vss sg13_lv_nmos w=8u l=0.13u ng=4
XTP x1p botp p1d p1db vdd vss tgate wn=8u wp=16u l=0.5u
XTN x1n botn p1d p1db vdd vss tgate wn=8u wp=16u l=0.5u
XTJ botp botn p2d p2db vdd vss tgate wn=4u wp=8u l=0.5u
XCP1 outp vss cparasitic c=105f
XCP2 outn vss cparasitic c=105f
XCP3 botp vss cparasitic c=54f
XCP4 botn vss cparasitic c=54f
XCP5 topp vss cparasitic c=4f
XCP6 topn vss cparasitic c=4f
XCP7 sump vss cparasitic c=4f
XCP8 sumn vss cparasitic c=4f
.ends network2

* amplifier with its network, the loop broken at the amplifier inputs
Xnet sump sumn outp outn x1p x1n refn p1 p1d p1db p2 p2d p2db vdd 0 network2
Xota gatep gaten outp outn ibias2 vcm p1 p1b p2 p2b vdd 0 ota2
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

* next stage: the adder's x2 branch (140 fF a side)
XA2P outp addx2p p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XA2N outn addx2n p1d p1db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2P addx2p vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XR2N addx2n vcm p2d p2db vdd 0 tgate wn=1u wp=2u l=0.5u
XCA2P refn addx2p cap_cmim w=9.6u l=9.6u
XCA2N refn addx2n cap_cmim w=9.6u l=9.6u

* CMFB node held through a large inductor by a DC servo on the common mode found in the transient
Vtarget target 0 {vicm}
Bhold hold 0 V = min(max(v(xota.vsink) + 10 * ((v(outp) + v(outn)) / 2 - v(target)), 0), {vdd})
Lhold hold xota.cmfb 1k

* common-mode tests: the CMFB node forced through 1 F for the forward gain, or a common-mode
* current into the outputs with the node free for the return through the capacitors
Cforce xota.cmfb force 1a
Vforce force 0 DC 0 AC 0
Icmp 0 outp DC 0 AC 0
Icmn 0 outn DC 0 AC 0

.nodeset v(outp)={vicm} v(outn)={vicm} v(gatep)={vrefn} v(gaten)={vrefn} v(sump)={vrefn} v(sumn)={vrefn}

* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12

.control
save v(outp) v(outn) v(sump) v(sumn) v(gatep) v(gaten) v(xota.cmfb) v(vdd)

* settle the CMFB over 8 clocks and read the common mode of the last one
echo "ota2_loop: settling the CMFB"
tran 0.2n 1562.5n
let common = (v(outp) + v(outn)) / 2
meas tran cm avg common from=1367.1875n to=1562.5n
alter vtarget dc = $&cm

* integrating phase: p2 closed, bottom plates joined
echo "ota2_loop: phase 2 network"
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

* hold phase: p1 closed, top plates on refn, the adder sampling x2
echo "ota2_loop: phase 1 network"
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

* both rows take the worse phase
set pm = $pm2
if $pm1 < $pm2
  set pm = $pm1
end
set cmpm = $cmpm2
if $cmpm1 < $cmpm2
  set cmpm = $cmpm1
end
let ugfhold = $ugf1 / 1e6
let ugfintegrate = $ugf2 / 1e6
echo "ugf_p1_mhz = $&ugfhold"
echo "ugf_p2_mhz = $&ugfintegrate"
echo "pm_p1_deg = $pm1"
echo "pm_p2_deg = $pm2"
echo "pm_deg = $pm"
echo "cm_pm_deg = $cmpm"
echo "vocm = $ocm"
.endc
.end
