* pmos at VGS = -0.6 V, VDS = -0.45 V, VBS = +0.1 V
.lib ${library} mos_tt
.temp 25
vs s 0 dc 1.2
vg g 0 dc 0.6
vd d 0 dc 0.75
vb b 0 dc 1.3
vm d dd dc 0
x1 dd g s b sg13_lv_pmos w=5u l=0.15u ng=1 m=1
vgu gu 0 dc 0.599
vmu d du dc 0
x2 du gu s b sg13_lv_pmos w=5u l=0.15u ng=1 m=1
.control
op
let id = -i(vm)
let gm = (i(vm) - i(vmu)) / 1e-3
let cgg = @n.x1.nsg13_lv_pmos[cgg] + @n.x1.nsg13_lv_pmos[cgsol] + @n.x1.nsg13_lv_pmos[cgdol]
let vth = @n.x1.nsg13_lv_pmos[vth]
print id gm cgg vth
.endc
.end
