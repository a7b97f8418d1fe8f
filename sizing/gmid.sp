gm/ID against ID/(W/L) of sg13_lv nmos and pmos

.lib cornerMOSlv.lib mos_tt
.temp 27
.param length=1

vdn dn 0 0.6
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w=1u l={length*1u} ng=1 m=1

vsp sp 0 1.2
vdp dp 0 0.6
vsgp sp gp 0
xmp dp gp sp sp sg13_lv_pmos w=1u l={length*1u} ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

foreach length 0.13 0.25 0.5 1 2 4 8 10
  alterparam length=$length
  reset
  save gn sp gp
  save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm]
  save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm]

  dc vgn 0 1.2 0.005
  let l_um = 0*v(gn) + $length
  let id_n = abs(@n.xmn.nsg13_lv_nmos[ids])
  let id_wl_n = id_n*$length
  let gm_id_n = @n.xmn.nsg13_lv_nmos[gm]/id_n
  wrdata gmid_nmos.txt l_um v(gn) id_wl_n gm_id_n
  destroy all

  dc vsgp 0 1.2 0.005
  let l_um = 0*v(sp) + $length
  let id_p = abs(@n.xmp.nsg13_lv_pmos[ids])
  let id_wl_p = id_p*$length
  let gm_id_p = abs(@n.xmp.nsg13_lv_pmos[gm])/id_p
  let vsg = v(sp) - v(gp)
  wrdata gmid_pmos.txt l_um vsg id_wl_p gm_id_p
  destroy all
end
.endc
.end
