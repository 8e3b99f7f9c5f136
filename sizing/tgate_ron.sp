Transmission gate on-resistance sweep
.include header.sp

* 1 um NMOS beside a 2 um PMOS, gates fully on, 10 mV across the channel
XMN a von b 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMP a voff b vsupply sg13_lv_pmos w=2u l=0.13u ng=1
vsupply vsupply 0 {vdd}
von von 0 {vdd}
voff voff 0 0
vsig a 0 0.6
vdrop a b 10m

.control
foreach length 0.13u 0.2u 0.3u 0.5u 1u
  alter @n.xmn.nsg13_lv_nmos[l] = $length
  alter @n.xmp.nsg13_lv_pmos[l] = $length
  dc vsig 0.3 0.9 0.01
  let ron = 10m / abs(i(vdrop))
  wrdata ron_$length ron
  destroy all
end
.endc
.end
