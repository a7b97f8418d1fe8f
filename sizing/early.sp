Early voltage against L of sg13_lv nmos and pmos

.lib cornerMOSlv.lib mos_tt
.temp 27
.param length=1

vgn gn 0 0
vsp sp 0 1.2
vsgp sp gp 0

vdn dn 0 0.6
xmn dn gn 0 0 sg13_lv_nmos w=1u l={length*1u} ng=1 m=1
vdp dp 0 0.6
xmp dp gp sp sp sg13_lv_pmos w=1u l={length*1u} ng=1 m=1

* stacks of two at drain voltages 50 mV either side of 0.6 V
vdnl dnl 0 0.55
xmntl dnl gn nsl 0 sg13_lv_nmos w=1u l={length*0.5u} ng=1 m=1
xmnbl nsl gn 0 0 sg13_lv_nmos w=1u l={length*0.5u} ng=1 m=1
vdnh dnh 0 0.65
xmnth dnh gn nsh 0 sg13_lv_nmos w=1u l={length*0.5u} ng=1 m=1
xmnbh nsh gn 0 0 sg13_lv_nmos w=1u l={length*0.5u} ng=1 m=1
vdpl dpl 0 0.65
xmptl dpl gp psl sp sg13_lv_pmos w=1u l={length*0.5u} ng=1 m=1
xmpbl psl gp sp sp sg13_lv_pmos w=1u l={length*0.5u} ng=1 m=1
vdph dph 0 0.55
xmpth dph gp psh sp sg13_lv_pmos w=1u l={length*0.5u} ng=1 m=1
xmpbh psh gp sp sp sg13_lv_pmos w=1u l={length*0.5u} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* gate swept from weak to moderate-strong inversion only
foreach length 0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4 5 6 8 10
  alterparam length=$length
  reset
  save gn sp gp
  save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds]
  save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds]

  dc vgn 0.1 0.8 0.01
  let l_um = 0*v(gn) + $length
  let stack = 0*v(gn) + 1
  let id_n = abs(@n.xmn.nsg13_lv_nmos[ids])
  let gm_id_n = @n.xmn.nsg13_lv_nmos[gm]/id_n
  let va_n = id_n/@n.xmn.nsg13_lv_nmos[gds]
  wrdata early_nmos.txt l_um stack v(gn) gm_id_n va_n
  destroy all

  dc vsgp 0.1 0.8 0.01
  let l_um = 0*v(sp) + $length
  let stack = 0*v(sp) + 1
  let id_p = abs(@n.xmp.nsg13_lv_pmos[ids])
  let gm_id_p = abs(@n.xmp.nsg13_lv_pmos[gm])/id_p
  let va_p = id_p/abs(@n.xmp.nsg13_lv_pmos[gds])
  let vsg = v(sp) - v(gp)
  wrdata early_pmos.txt l_um stack vsg gm_id_p va_p
  destroy all
end

* a stack has no single gds, so gm and gds come from differences
foreach length 12 16 20
  alterparam length=$length
  reset
  save gn sp gp vdnl#branch vdnh#branch vdpl#branch vdph#branch

  dc vgn 0.1 0.8 0.01
  let l_um = 0*v(gn) + $length
  let stack = 0*v(gn) + 2
  let id_n = -(vdnl#branch + vdnh#branch)/2
  let gm_id_n = deriv(id_n)/id_n
  let va_n = id_n*0.1/(vdnl#branch - vdnh#branch)
  wrdata early_nmos.txt l_um stack v(gn) gm_id_n va_n
  destroy all

  dc vsgp 0.1 0.8 0.01
  let l_um = 0*v(sp) + $length
  let stack = 0*v(sp) + 2
  let id_p = (vdpl#branch + vdph#branch)/2
  let gm_id_p = deriv(id_p)/id_p
  let va_p = id_p*0.1/(vdph#branch - vdpl#branch)
  let vsg = v(sp) - v(gp)
  wrdata early_pmos.txt l_um stack vsg gm_id_p va_p
  destroy all
end
.endc
.end
