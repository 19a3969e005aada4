* ${device} dc sweep, L = ${length} um, |VSB| = ${vsb} V
.lib ${library} ${section}
.temp ${temp}

* sources in natural signs; the copies step |VGS| and |VSB| by 1 mV either way
vg g 0 dc 0
vd d 0 dc 0
vb b 0 dc ${bulk}
vgu gu g dc ${up}
vgd gd g dc ${down}
vbu bu b dc ${down}
vbd bd b dc ${up}

vm0 d d0 dc 0
x0 d0 g 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm1 d d1 dc 0
x1 d1 gu 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm2 d d2 dc 0
x2 d2 gd 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vm3 d d3 dc 0
x3 d3 g 0 bu ${device} w=${width}u l=${length}u ng=1 m=1
vm4 d d4 dc 0
x4 d4 g 0 bd ${device} w=${width}u l=${length}u ng=1 m=1

.save v(d) i(vm0) i(vm1) i(vm2)
.save @n.x0.n${device}[ids] @n.x0.n${device}[gm] @n.x0.n${device}[gds] @n.x0.n${device}[gmb]
.save @n.x0.n${device}[vth] @n.x0.n${device}[vdss]
.save @n.x0.n${device}[cgg] @n.x0.n${device}[cgs] @n.x0.n${device}[cgd] @n.x0.n${device}[cdd]
.save @n.x0.n${device}[cgsol] @n.x0.n${device}[cgdol] @n.x0.n${device}[cjd]
.save @n.x1.n${device}[gds] @n.x2.n${device}[gds] @n.x3.n${device}[gds] @n.x4.n${device}[gds]

.control
dc vg 0 ${stop} ${step} vd 0 ${stop} ${step}
wrdata dc.txt v(d) i(vm0) i(vm1) i(vm2)
+ @n.x0.n${device}[ids] @n.x0.n${device}[gm] @n.x0.n${device}[gds] @n.x0.n${device}[gmb]
+ @n.x0.n${device}[vth] @n.x0.n${device}[vdss]
+ @n.x0.n${device}[cgg] @n.x0.n${device}[cgs] @n.x0.n${device}[cgd] @n.x0.n${device}[cdd]
+ @n.x0.n${device}[cgsol] @n.x0.n${device}[cgdol] @n.x0.n${device}[cjd]
+ @n.x1.n${device}[gds] @n.x2.n${device}[gds] @n.x3.n${device}[gds] @n.x4.n${device}[gds]
.endc
.end
