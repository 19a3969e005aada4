.lib ${library} mos_tt
vd d 0 1.2
vg g 0 ${vgs}
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
