OTA2 DC gain across the differential output swing

* supplies, bias and the ladder mid tap
Vsupply vdd 0 {vdd}
Xbias ibias1 ibias vdd 0 bias
* OTA1's bias diode loads the first output
XMD1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=36u l=0.5u ng=4
Vmid mid 0 {(vrefp + vrefn) / 2}
Rmid mid vcm 15k
XCvcm vcm 0 cap_cmim w=25.8u l=25.8u

* CMFB clocks, starting in phase 2 so that every CMFB plate has a DC path
Vp1 p1src 0 PULSE(0 {vdd} 97.65625n 0.5n 0.5n 92.1n 195.3125n)
Vp1b p1bsrc 0 PULSE({vdd} 0 97.65625n 0.5n 0.5n 92.1n 195.3125n)
Vp2 p2src 0 PULSE({vdd} 0 92.6n 0.5n 0.5n 102.2125n 195.3125n)
Vp2b p2bsrc 0 PULSE(0 {vdd} 92.6n 0.5n 0.5n 102.2125n 195.3125n)
Rp1 p1src p1 100
Rp1b p1bsrc p1b 100
Rp2 p2src p2 100
Rp2b p2bsrc p2b 100
XCW1 p1 0 cparasitic c=50f
XCW2 p1b 0 cparasitic c=50f
XCW3 p2 0 cparasitic c=50f
XCW4 p2b 0 cparasitic c=50f

* device under test with a next-stage sampling load
Xota inp inn outp outn ibias vcm p1 p1b p2 p2b vdd 0 ota2
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u

* differential loop closed at DC only, from buffered outputs shifted down 0.3 V and offset by the target output
Ebufp bufp 0 outp 0 1
Ebufn bufn 0 outn 0 1
Vshp bufp fbp 0.3
Vshn bufn fbn 0.3
Lfbp fbp inn 1k
Lfbn fbn inp 1k

* AC drive of the inputs
Cinp inp acp 1
Cinn inn acn 1
Vacp acp 0 DC 0 AC 0.5
Vacn acn 0 DC 0 AC -0.5

* CMFB node held through a large inductor by a DC servo on the common mode found in the transient
Vtarget target 0 {vicm}
Bhold hold 0 V = min(max(v(xota.vsink) + 10 * ((v(outp) + v(outn)) / 2 - v(target)), 0), v(vdd))
Lhold hold xota.cmfb 1k

* shunt every node with 1 TOhm, because without it the transient stops on 'timestep too small'
.option rshunt=1e12
.nodeset v(outp)={vicm} v(outn)={vicm} v(inp)={vrefn} v(inn)={vrefn}
* start the bias cell in its live state
.nodeset v(xbias.vn)=0.35 v(xbias.vp)={vdd - 0.55} v(xbias.x)=0.02

.control
save v(outp) v(outn) v(inp) v(inn) v(xota.cmfb) v(xota.vsink)

* settle the CMFB over 24 clocks
echo "ota2_gain: settling the CMFB"
tran 0.2n 4.6875u 0 2n
let common = (v(outp) + v(outn)) / 2
meas tran cm_settled avg common from=4.4921875u to=4.6875u
alter vtarget dc = $&cm_settled

* sweep the differential output and take the incremental gain at 10 Hz
set amin = 1000
set ocm = none
foreach target -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let shiftp = 0.3 + $target / 2
  let shiftn = 0.3 - $target / 2
  alter vshp dc = $&shiftp
  alter vshn dc = $&shiftn
  ac lin 1 10 10
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let g = gain
  echo "ota2_gain: output $target V, gain $&g dB"
  if g < $amin
    set amin = "$&g"
  end
  if $target = 0
    op
    let ocm = (v(outp) + v(outn)) / 2
    set ocm = "$&ocm"
  end
end
echo "a0_min_db = $amin"
echo "vocm = $ocm"
.endc
.end
