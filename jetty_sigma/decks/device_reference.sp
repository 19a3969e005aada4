* ${device} reference device three ways, W/L = ${width}/${length} um, ID = ${current} A, VDS = ${vds} V
.lib ${library} ${section}
.temp ${temp}

vd d 0 dc ${vds}
vg g 0 dc ${vgs_start}
vb b 0 dc 0

* dc derivative copies, 1 mV either way on gate, drain and bulk
vgu gu g dc 1m
vgd gd g dc -1m
vdu du d dc 1m
vdd dd d dc -1m
vbu bu b dc 1m
vbd bd b dc -1m
vm0 d d0 dc 0
x0 d0 g 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm1 d d1 dc 0
x1 d1 gu 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm2 d d2 dc 0
x2 d2 gd 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm3 du d3 dc 0
x3 d3 g 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm4 dd d4 dc 0
x4 d4 g 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm5 d d5 dc 0
x5 d5 g 0 bu ${device} w=${width}u l=${length}u ng=1 m=1
vm6 d d6 dc 0
x6 d6 g 0 bd ${device} w=${width}u l=${length}u ng=1 m=1

* ac copies, one terminal driven each, with ammeters on drain or gate
vgac ga g dc 0 ac 1
vgad d da dc 0
xa da ga 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vdac db d dc 0 ac 1
vdag g gb dc 0
xb db gb 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vbac bc b dc 0 ac 1
vbad d dc dc 0
xc dc g 0 bc ${device} w=${width}u l=${length}u ng=1 m=1
vsac sc 0 dc 0 ac 1
vsag g gs dc 0
xs d gs sc b ${device} w=${width}u l=${length}u ng=1 m=1

.control
dc vg ${vgs_start} ${vgs_stop} 0.1m
meas dc vgs find v(g) when i(vm0)=${current}
alter vg dc = vgs
op
let ids = i(vm0)
let gm_op = @n.x0.n${device}[gm]
let gds_op = @n.x0.n${device}[gds]
let gmb_op = @n.x0.n${device}[gmb]
let cgg_op = @n.x0.n${device}[cgg] + @n.x0.n${device}[cgsol] + @n.x0.n${device}[cgdol]
let cgd_op = @n.x0.n${device}[cgd] + @n.x0.n${device}[cgdol]
let cgs_op = @n.x0.n${device}[cgs] + @n.x0.n${device}[cgsol]
let cdd_op = @n.x0.n${device}[cdd] + @n.x0.n${device}[cgdol] + @n.x0.n${device}[cjd]
let gm_dc = (i(vm1) - i(vm2)) / 2e-3
let gds_dc = (i(vm3) - i(vm4)) / 2e-3
let gmb_dc = (i(vm5) - i(vm6)) / 2e-3
print ids gm_op gds_op gmb_op cgg_op cgd_op cgs_op cdd_op gm_dc gds_dc gmb_dc
ac lin 1 1meg 1meg
let gm_ac = real(i(vgad))
let cgg_ac = -imag(i(vgac)) / (2 * pi * 1e6)
let gds_ac = -real(i(vdac))
let cdd_ac = -imag(i(vdac)) / (2 * pi * 1e6)
let cgd_ac = -imag(i(vdag)) / (2 * pi * 1e6)
let gmb_ac = real(i(vbad))
let cgs_ac = -imag(i(vsag)) / (2 * pi * 1e6)
print gm_ac cgg_ac gds_ac cgd_ac gmb_ac cgs_ac cdd_ac
.endc
.end
