gm/ID sweep of sg13_lv_nmos
.include header.sp

* 5 um wide device, drain held at mid-rail
XM1 d g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
vd d 0 {vdd/2}
vg g 0 0

.control
foreach length 0.13u 0.18u 0.25u 0.35u 0.5u 0.75u 1u 1.5u 2u
  alter @n.xm1.nsg13_lv_nmos[l] = $length
  save v(g) @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[vth] @n.xm1.nsg13_lv_nmos[vdss]
  dc vg 0 1.0 0.005
  let id = @n.xm1.nsg13_lv_nmos[ids]
  let gm = @n.xm1.nsg13_lv_nmos[gm]
  let gds = @n.xm1.nsg13_lv_nmos[gds]
  let cgg = @n.xm1.nsg13_lv_nmos[cgg]
  let vth = @n.xm1.nsg13_lv_nmos[vth]
  let vdss = @n.xm1.nsg13_lv_nmos[vdss]
  wrdata sweep_nmos_$length v(g) id gm gds cgg vth vdss
  destroy all
end
.endc
.end
