gm/ID sweep of sg13_lv_pmos
.include header.sp

* 5 um wide device, source and body at ground, drain at -vdd/2
XM1 d g 0 0 sg13_lv_pmos w=5u l=0.13u ng=1
vd d 0 {-vdd/2}
vg g 0 0

.control
foreach length 0.13u 0.18u 0.25u 0.35u 0.5u 0.75u 1u 1.5u 2u
  alter @n.xm1.nsg13_lv_pmos[l] = $length
  save v(g) @n.xm1.nsg13_lv_pmos[ids] @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[gds] @n.xm1.nsg13_lv_pmos[cgg] @n.xm1.nsg13_lv_pmos[vth] @n.xm1.nsg13_lv_pmos[vdss]
  dc vg 0 -1.0 -0.005
  let id = -@n.xm1.nsg13_lv_pmos[ids]
  let gm = @n.xm1.nsg13_lv_pmos[gm]
  let gds = @n.xm1.nsg13_lv_pmos[gds]
  let cgg = @n.xm1.nsg13_lv_pmos[cgg]
  let vth = @n.xm1.nsg13_lv_pmos[vth]
  let vdss = @n.xm1.nsg13_lv_pmos[vdss]
  wrdata sweep_pmos_$length -v(g) id gm gds cgg vth vdss
  destroy all
end
.endc
.end
