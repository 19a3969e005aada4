* two sg13_lv_nmos devices, the delvto of x1 moved by 5 mV
.lib ${library} mos_tt
.temp 25
vd d 0 dc 0.6
vg g 0 dc 0
va d na dc 0
x1 na g 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vb d nb dc 0
x2 nb g 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
.control
alter @n.x1.nsg13_lv_nmos[delvto] = 0.005
dc vg 0.1 1.2 0.01
wrdata pairs.txt i(va) i(vb)
.endc
.end
