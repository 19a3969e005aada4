* ${device} reference device ramps, W/L = ${width}/${length} um, VGS = ${vgs} V, VDS = ${vds} V
.lib ${library} ${section}
.temp ${temp}

* rising and falling gate ramps through the bias, drain held
vb b 0 dc 0
vd d 0 dc ${vds}
vgu gu 0 pwl(0 ${gate_low} ${middle} ${vgs} ${stop_time} ${gate_high})
vgd gd 0 pwl(0 ${gate_high} ${middle} ${vgs} ${stop_time} ${gate_low})
vmu gu g1 dc 0
x1 d g1 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vmd gd g2 dc 0
x2 d g2 0 b ${device} w=${width}u l=${length}u ng=1 m=1

* rising and falling drain ramps through the bias, gate held
vg g 0 dc ${vgs}
vdu du 0 pwl(0 ${drain_low} ${middle} ${vds} ${stop_time} ${drain_high})
vdf df 0 pwl(0 ${drain_high} ${middle} ${vds} ${stop_time} ${drain_low})
vmgu g g3 dc 0
x3 du g3 0 b ${device} w=${width}u l=${length}u ng=1 m=1
vmgf g g4 dc 0
x4 df g4 0 b ${device} w=${width}u l=${length}u ng=1 m=1

.control
tran ${maximum_step} ${stop_time} 0 ${maximum_step}
meas tran gate_up find i(vmu) at=${middle}
meas tran gate_down find i(vmd) at=${middle}
meas tran drain_up find i(vmgu) at=${middle}
meas tran drain_down find i(vmgf) at=${middle}
let cgg_ramp = (gate_up - gate_down) / (2 * ${rate})
let cgd_ramp = -(drain_up - drain_down) / (2 * ${rate})
print cgg_ramp cgd_ramp
.endc
.end
