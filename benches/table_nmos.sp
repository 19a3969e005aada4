* sg13_lv_nmos operating points, W = 5 um
* written by benches/make_table_benches.py from benches/table_points.csv, bench table_nmos;
* edit those and rerun it, never this file
vg1 g1 0 dc 0.2125
vd1 d1 0 dc 0.0125
vb1 b1 0 dc -0.05
vm1 d1 n1 dc 0
x1 n1 g1 0 b1 sg13_lv_nmos w=5u l=0.14u ng=1 m=1
vg2 g2 0 dc 0.6375
vd2 d2 0 dc 0.0125
vb2 b2 0 dc -0.35
vm2 d2 n2 dc 0
x2 n2 g2 0 b2 sg13_lv_nmos w=5u l=0.14u ng=1 m=1
vg3 g3 0 dc 0.3875
vd3 d3 0 dc 0.0375
vb3 b3 0 dc -0.15
vm3 d3 n3 dc 0
x3 n3 g3 0 b3 sg13_lv_nmos w=5u l=0.165u ng=1 m=1
vg4 g4 0 dc 0.6375
vd4 d4 0 dc 0.3125
vb4 b4 0 dc -0.45
vm4 d4 n4 dc 0
x4 n4 g4 0 b4 sg13_lv_nmos w=5u l=0.165u ng=1 m=1
vg5 g5 0 dc 0.4625
vd5 d5 0 dc 1.1875
vb5 b5 0 dc -0.25
vm5 d5 n5 dc 0
x5 n5 g5 0 b5 sg13_lv_nmos w=5u l=0.21u ng=1 m=1
vg6 g6 0 dc 0.8625
vd6 d6 0 dc 0.7125
vb6 b6 0 dc -0.55
vm6 d6 n6 dc 0
x6 n6 g6 0 b6 sg13_lv_nmos w=5u l=0.21u ng=1 m=1
vg7 g7 0 dc 0.6375
vd7 d7 0 dc 0.0375
vb7 b7 0 dc -0.35
vm7 d7 n7 dc 0
x7 n7 g7 0 b7 sg13_lv_nmos w=5u l=0.3u ng=1 m=1
vg8 g8 0 dc 1.1875
vd8 d8 0 dc 1.1875
vb8 b8 0 dc -0.05
vm8 d8 n8 dc 0
x8 n8 g8 0 b8 sg13_lv_nmos w=5u l=0.3u ng=1 m=1
vg9 g9 0 dc 0.8625
vd9 d9 0 dc 0.0875
vb9 b9 0 dc -0.45
vm9 d9 n9 dc 0
x9 n9 g9 0 b9 sg13_lv_nmos w=5u l=0.42u ng=1 m=1
vg10 g10 0 dc 0.2125
vd10 d10 0 dc 0.6125
vb10 b10 0 dc -0.15
vm10 d10 n10 dc 0
x10 n10 g10 0 b10 sg13_lv_nmos w=5u l=0.42u ng=1 m=1
vg11 g11 0 dc 1.1875
vd11 d11 0 dc 0.0375
vb11 b11 0 dc -0.55
vm11 d11 n11 dc 0
x11 n11 g11 0 b11 sg13_lv_nmos w=5u l=0.6u ng=1 m=1
vg12 g12 0 dc 0.4625
vd12 d12 0 dc 0.1875
vb12 b12 0 dc -0.25
vm12 d12 n12 dc 0
x12 n12 g12 0 b12 sg13_lv_nmos w=5u l=0.6u ng=1 m=1
vg13 g13 0 dc 0.2125
vd13 d13 0 dc 0.0125
vb13 b13 0 dc -0.05
vm13 d13 n13 dc 0
x13 n13 g13 0 b13 sg13_lv_nmos w=5u l=0.87u ng=1 m=1
vg14 g14 0 dc 0.6375
vd14 d14 0 dc 0.0125
vb14 b14 0 dc -0.35
vm14 d14 n14 dc 0
x14 n14 g14 0 b14 sg13_lv_nmos w=5u l=0.87u ng=1 m=1
vg15 g15 0 dc 0.3875
vd15 d15 0 dc 0.0375
vb15 b15 0 dc -0.15
vm15 d15 n15 dc 0
x15 n15 g15 0 b15 sg13_lv_nmos w=5u l=1.2u ng=1 m=1
vg16 g16 0 dc 0.6375
vd16 d16 0 dc 0.3125
vb16 b16 0 dc -0.45
vm16 d16 n16 dc 0
x16 n16 g16 0 b16 sg13_lv_nmos w=5u l=1.2u ng=1 m=1
vg17 g17 0 dc 0.4625
vd17 d17 0 dc 1.1875
vb17 b17 0 dc -0.25
vm17 d17 n17 dc 0
x17 n17 g17 0 b17 sg13_lv_nmos w=5u l=1.75u ng=1 m=1
vg18 g18 0 dc 0.8625
vd18 d18 0 dc 0.7125
vb18 b18 0 dc -0.55
vm18 d18 n18 dc 0
x18 n18 g18 0 b18 sg13_lv_nmos w=5u l=1.75u ng=1 m=1
vg19 g19 0 dc 0.6375
vd19 d19 0 dc 0.0375
vb19 b19 0 dc -0.35
vm19 d19 n19 dc 0
x19 n19 g19 0 b19 sg13_lv_nmos w=5u l=2.5u ng=1 m=1
vg20 g20 0 dc 1.1875
vd20 d20 0 dc 1.1875
vb20 b20 0 dc -0.05
vm20 d20 n20 dc 0
x20 n20 g20 0 b20 sg13_lv_nmos w=5u l=2.5u ng=1 m=1
vg21 g21 0 dc 0.8625
vd21 d21 0 dc 0.0875
vb21 b21 0 dc -0.45
vm21 d21 n21 dc 0
x21 n21 g21 0 b21 sg13_lv_nmos w=5u l=4u ng=1 m=1
vg22 g22 0 dc 0.2125
vd22 d22 0 dc 0.6125
vb22 b22 0 dc -0.15
vm22 d22 n22 dc 0
x22 n22 g22 0 b22 sg13_lv_nmos w=5u l=4u ng=1 m=1
vg23 g23 0 dc 1.1875
vd23 d23 0 dc 0.0375
vb23 b23 0 dc -0.55
vm23 d23 n23 dc 0
x23 n23 g23 0 b23 sg13_lv_nmos w=5u l=7u ng=1 m=1
vg24 g24 0 dc 0.4625
vd24 d24 0 dc 0.1875
vb24 b24 0 dc -0.25
vm24 d24 n24 dc 0
x24 n24 g24 0 b24 sg13_lv_nmos w=5u l=7u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
op
wrdata points.txt i(vm1) @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[gm] @n.x1.nsg13_lv_nmos[gds] @n.x1.nsg13_lv_nmos[gmb] @n.x1.nsg13_lv_nmos[cgg] @n.x1.nsg13_lv_nmos[cgs] @n.x1.nsg13_lv_nmos[cgd] @n.x1.nsg13_lv_nmos[cdd] @n.x1.nsg13_lv_nmos[cgsol] @n.x1.nsg13_lv_nmos[cgdol] @n.x1.nsg13_lv_nmos[cjd] @n.x1.nsg13_lv_nmos[vth] @n.x1.nsg13_lv_nmos[vdss] i(vm2) @n.x2.nsg13_lv_nmos[ids] @n.x2.nsg13_lv_nmos[gm] @n.x2.nsg13_lv_nmos[gds] @n.x2.nsg13_lv_nmos[gmb] @n.x2.nsg13_lv_nmos[cgg] @n.x2.nsg13_lv_nmos[cgs] @n.x2.nsg13_lv_nmos[cgd] @n.x2.nsg13_lv_nmos[cdd] @n.x2.nsg13_lv_nmos[cgsol] @n.x2.nsg13_lv_nmos[cgdol] @n.x2.nsg13_lv_nmos[cjd] @n.x2.nsg13_lv_nmos[vth] @n.x2.nsg13_lv_nmos[vdss] i(vm3) @n.x3.nsg13_lv_nmos[ids] @n.x3.nsg13_lv_nmos[gm] @n.x3.nsg13_lv_nmos[gds] @n.x3.nsg13_lv_nmos[gmb] @n.x3.nsg13_lv_nmos[cgg] @n.x3.nsg13_lv_nmos[cgs] @n.x3.nsg13_lv_nmos[cgd] @n.x3.nsg13_lv_nmos[cdd] @n.x3.nsg13_lv_nmos[cgsol] @n.x3.nsg13_lv_nmos[cgdol] @n.x3.nsg13_lv_nmos[cjd] @n.x3.nsg13_lv_nmos[vth] @n.x3.nsg13_lv_nmos[vdss] i(vm4) @n.x4.nsg13_lv_nmos[ids] @n.x4.nsg13_lv_nmos[gm] @n.x4.nsg13_lv_nmos[gds] @n.x4.nsg13_lv_nmos[gmb] @n.x4.nsg13_lv_nmos[cgg] @n.x4.nsg13_lv_nmos[cgs] @n.x4.nsg13_lv_nmos[cgd] @n.x4.nsg13_lv_nmos[cdd] @n.x4.nsg13_lv_nmos[cgsol] @n.x4.nsg13_lv_nmos[cgdol] @n.x4.nsg13_lv_nmos[cjd] @n.x4.nsg13_lv_nmos[vth] @n.x4.nsg13_lv_nmos[vdss] i(vm5) @n.x5.nsg13_lv_nmos[ids] @n.x5.nsg13_lv_nmos[gm] @n.x5.nsg13_lv_nmos[gds] @n.x5.nsg13_lv_nmos[gmb] @n.x5.nsg13_lv_nmos[cgg] @n.x5.nsg13_lv_nmos[cgs] @n.x5.nsg13_lv_nmos[cgd] @n.x5.nsg13_lv_nmos[cdd] @n.x5.nsg13_lv_nmos[cgsol] @n.x5.nsg13_lv_nmos[cgdol] @n.x5.nsg13_lv_nmos[cjd] @n.x5.nsg13_lv_nmos[vth] @n.x5.nsg13_lv_nmos[vdss] i(vm6) @n.x6.nsg13_lv_nmos[ids] @n.x6.nsg13_lv_nmos[gm] @n.x6.nsg13_lv_nmos[gds] @n.x6.nsg13_lv_nmos[gmb] @n.x6.nsg13_lv_nmos[cgg] @n.x6.nsg13_lv_nmos[cgs] @n.x6.nsg13_lv_nmos[cgd] @n.x6.nsg13_lv_nmos[cdd] @n.x6.nsg13_lv_nmos[cgsol] @n.x6.nsg13_lv_nmos[cgdol] @n.x6.nsg13_lv_nmos[cjd] @n.x6.nsg13_lv_nmos[vth] @n.x6.nsg13_lv_nmos[vdss] i(vm7) @n.x7.nsg13_lv_nmos[ids] @n.x7.nsg13_lv_nmos[gm] @n.x7.nsg13_lv_nmos[gds] @n.x7.nsg13_lv_nmos[gmb] @n.x7.nsg13_lv_nmos[cgg] @n.x7.nsg13_lv_nmos[cgs] @n.x7.nsg13_lv_nmos[cgd] @n.x7.nsg13_lv_nmos[cdd] @n.x7.nsg13_lv_nmos[cgsol] @n.x7.nsg13_lv_nmos[cgdol] @n.x7.nsg13_lv_nmos[cjd] @n.x7.nsg13_lv_nmos[vth] @n.x7.nsg13_lv_nmos[vdss] i(vm8) @n.x8.nsg13_lv_nmos[ids] @n.x8.nsg13_lv_nmos[gm] @n.x8.nsg13_lv_nmos[gds] @n.x8.nsg13_lv_nmos[gmb] @n.x8.nsg13_lv_nmos[cgg] @n.x8.nsg13_lv_nmos[cgs] @n.x8.nsg13_lv_nmos[cgd] @n.x8.nsg13_lv_nmos[cdd] @n.x8.nsg13_lv_nmos[cgsol] @n.x8.nsg13_lv_nmos[cgdol] @n.x8.nsg13_lv_nmos[cjd] @n.x8.nsg13_lv_nmos[vth] @n.x8.nsg13_lv_nmos[vdss] i(vm9) @n.x9.nsg13_lv_nmos[ids] @n.x9.nsg13_lv_nmos[gm] @n.x9.nsg13_lv_nmos[gds] @n.x9.nsg13_lv_nmos[gmb] @n.x9.nsg13_lv_nmos[cgg] @n.x9.nsg13_lv_nmos[cgs] @n.x9.nsg13_lv_nmos[cgd] @n.x9.nsg13_lv_nmos[cdd] @n.x9.nsg13_lv_nmos[cgsol] @n.x9.nsg13_lv_nmos[cgdol] @n.x9.nsg13_lv_nmos[cjd] @n.x9.nsg13_lv_nmos[vth] @n.x9.nsg13_lv_nmos[vdss] i(vm10) @n.x10.nsg13_lv_nmos[ids] @n.x10.nsg13_lv_nmos[gm] @n.x10.nsg13_lv_nmos[gds] @n.x10.nsg13_lv_nmos[gmb] @n.x10.nsg13_lv_nmos[cgg] @n.x10.nsg13_lv_nmos[cgs] @n.x10.nsg13_lv_nmos[cgd] @n.x10.nsg13_lv_nmos[cdd] @n.x10.nsg13_lv_nmos[cgsol] @n.x10.nsg13_lv_nmos[cgdol] @n.x10.nsg13_lv_nmos[cjd] @n.x10.nsg13_lv_nmos[vth] @n.x10.nsg13_lv_nmos[vdss] i(vm11) @n.x11.nsg13_lv_nmos[ids] @n.x11.nsg13_lv_nmos[gm] @n.x11.nsg13_lv_nmos[gds] @n.x11.nsg13_lv_nmos[gmb] @n.x11.nsg13_lv_nmos[cgg] @n.x11.nsg13_lv_nmos[cgs] @n.x11.nsg13_lv_nmos[cgd] @n.x11.nsg13_lv_nmos[cdd] @n.x11.nsg13_lv_nmos[cgsol] @n.x11.nsg13_lv_nmos[cgdol] @n.x11.nsg13_lv_nmos[cjd] @n.x11.nsg13_lv_nmos[vth] @n.x11.nsg13_lv_nmos[vdss] i(vm12) @n.x12.nsg13_lv_nmos[ids] @n.x12.nsg13_lv_nmos[gm] @n.x12.nsg13_lv_nmos[gds] @n.x12.nsg13_lv_nmos[gmb] @n.x12.nsg13_lv_nmos[cgg] @n.x12.nsg13_lv_nmos[cgs] @n.x12.nsg13_lv_nmos[cgd] @n.x12.nsg13_lv_nmos[cdd] @n.x12.nsg13_lv_nmos[cgsol] @n.x12.nsg13_lv_nmos[cgdol] @n.x12.nsg13_lv_nmos[cjd] @n.x12.nsg13_lv_nmos[vth] @n.x12.nsg13_lv_nmos[vdss] i(vm13) @n.x13.nsg13_lv_nmos[ids] @n.x13.nsg13_lv_nmos[gm] @n.x13.nsg13_lv_nmos[gds] @n.x13.nsg13_lv_nmos[gmb] @n.x13.nsg13_lv_nmos[cgg] @n.x13.nsg13_lv_nmos[cgs] @n.x13.nsg13_lv_nmos[cgd] @n.x13.nsg13_lv_nmos[cdd] @n.x13.nsg13_lv_nmos[cgsol] @n.x13.nsg13_lv_nmos[cgdol] @n.x13.nsg13_lv_nmos[cjd] @n.x13.nsg13_lv_nmos[vth] @n.x13.nsg13_lv_nmos[vdss] i(vm14) @n.x14.nsg13_lv_nmos[ids] @n.x14.nsg13_lv_nmos[gm] @n.x14.nsg13_lv_nmos[gds] @n.x14.nsg13_lv_nmos[gmb] @n.x14.nsg13_lv_nmos[cgg] @n.x14.nsg13_lv_nmos[cgs] @n.x14.nsg13_lv_nmos[cgd] @n.x14.nsg13_lv_nmos[cdd] @n.x14.nsg13_lv_nmos[cgsol] @n.x14.nsg13_lv_nmos[cgdol] @n.x14.nsg13_lv_nmos[cjd] @n.x14.nsg13_lv_nmos[vth] @n.x14.nsg13_lv_nmos[vdss] i(vm15) @n.x15.nsg13_lv_nmos[ids] @n.x15.nsg13_lv_nmos[gm] @n.x15.nsg13_lv_nmos[gds] @n.x15.nsg13_lv_nmos[gmb] @n.x15.nsg13_lv_nmos[cgg] @n.x15.nsg13_lv_nmos[cgs] @n.x15.nsg13_lv_nmos[cgd] @n.x15.nsg13_lv_nmos[cdd] @n.x15.nsg13_lv_nmos[cgsol] @n.x15.nsg13_lv_nmos[cgdol] @n.x15.nsg13_lv_nmos[cjd] @n.x15.nsg13_lv_nmos[vth] @n.x15.nsg13_lv_nmos[vdss] i(vm16) @n.x16.nsg13_lv_nmos[ids] @n.x16.nsg13_lv_nmos[gm] @n.x16.nsg13_lv_nmos[gds] @n.x16.nsg13_lv_nmos[gmb] @n.x16.nsg13_lv_nmos[cgg] @n.x16.nsg13_lv_nmos[cgs] @n.x16.nsg13_lv_nmos[cgd] @n.x16.nsg13_lv_nmos[cdd] @n.x16.nsg13_lv_nmos[cgsol] @n.x16.nsg13_lv_nmos[cgdol] @n.x16.nsg13_lv_nmos[cjd] @n.x16.nsg13_lv_nmos[vth] @n.x16.nsg13_lv_nmos[vdss] i(vm17) @n.x17.nsg13_lv_nmos[ids] @n.x17.nsg13_lv_nmos[gm] @n.x17.nsg13_lv_nmos[gds] @n.x17.nsg13_lv_nmos[gmb] @n.x17.nsg13_lv_nmos[cgg] @n.x17.nsg13_lv_nmos[cgs] @n.x17.nsg13_lv_nmos[cgd] @n.x17.nsg13_lv_nmos[cdd] @n.x17.nsg13_lv_nmos[cgsol] @n.x17.nsg13_lv_nmos[cgdol] @n.x17.nsg13_lv_nmos[cjd] @n.x17.nsg13_lv_nmos[vth] @n.x17.nsg13_lv_nmos[vdss] i(vm18) @n.x18.nsg13_lv_nmos[ids] @n.x18.nsg13_lv_nmos[gm] @n.x18.nsg13_lv_nmos[gds] @n.x18.nsg13_lv_nmos[gmb] @n.x18.nsg13_lv_nmos[cgg] @n.x18.nsg13_lv_nmos[cgs] @n.x18.nsg13_lv_nmos[cgd] @n.x18.nsg13_lv_nmos[cdd] @n.x18.nsg13_lv_nmos[cgsol] @n.x18.nsg13_lv_nmos[cgdol] @n.x18.nsg13_lv_nmos[cjd] @n.x18.nsg13_lv_nmos[vth] @n.x18.nsg13_lv_nmos[vdss] i(vm19) @n.x19.nsg13_lv_nmos[ids] @n.x19.nsg13_lv_nmos[gm] @n.x19.nsg13_lv_nmos[gds] @n.x19.nsg13_lv_nmos[gmb] @n.x19.nsg13_lv_nmos[cgg] @n.x19.nsg13_lv_nmos[cgs] @n.x19.nsg13_lv_nmos[cgd] @n.x19.nsg13_lv_nmos[cdd] @n.x19.nsg13_lv_nmos[cgsol] @n.x19.nsg13_lv_nmos[cgdol] @n.x19.nsg13_lv_nmos[cjd] @n.x19.nsg13_lv_nmos[vth] @n.x19.nsg13_lv_nmos[vdss] i(vm20) @n.x20.nsg13_lv_nmos[ids] @n.x20.nsg13_lv_nmos[gm] @n.x20.nsg13_lv_nmos[gds] @n.x20.nsg13_lv_nmos[gmb] @n.x20.nsg13_lv_nmos[cgg] @n.x20.nsg13_lv_nmos[cgs] @n.x20.nsg13_lv_nmos[cgd] @n.x20.nsg13_lv_nmos[cdd] @n.x20.nsg13_lv_nmos[cgsol] @n.x20.nsg13_lv_nmos[cgdol] @n.x20.nsg13_lv_nmos[cjd] @n.x20.nsg13_lv_nmos[vth] @n.x20.nsg13_lv_nmos[vdss] i(vm21) @n.x21.nsg13_lv_nmos[ids] @n.x21.nsg13_lv_nmos[gm] @n.x21.nsg13_lv_nmos[gds] @n.x21.nsg13_lv_nmos[gmb] @n.x21.nsg13_lv_nmos[cgg] @n.x21.nsg13_lv_nmos[cgs] @n.x21.nsg13_lv_nmos[cgd] @n.x21.nsg13_lv_nmos[cdd] @n.x21.nsg13_lv_nmos[cgsol] @n.x21.nsg13_lv_nmos[cgdol] @n.x21.nsg13_lv_nmos[cjd] @n.x21.nsg13_lv_nmos[vth] @n.x21.nsg13_lv_nmos[vdss] i(vm22) @n.x22.nsg13_lv_nmos[ids] @n.x22.nsg13_lv_nmos[gm] @n.x22.nsg13_lv_nmos[gds] @n.x22.nsg13_lv_nmos[gmb] @n.x22.nsg13_lv_nmos[cgg] @n.x22.nsg13_lv_nmos[cgs] @n.x22.nsg13_lv_nmos[cgd] @n.x22.nsg13_lv_nmos[cdd] @n.x22.nsg13_lv_nmos[cgsol] @n.x22.nsg13_lv_nmos[cgdol] @n.x22.nsg13_lv_nmos[cjd] @n.x22.nsg13_lv_nmos[vth] @n.x22.nsg13_lv_nmos[vdss] i(vm23) @n.x23.nsg13_lv_nmos[ids] @n.x23.nsg13_lv_nmos[gm] @n.x23.nsg13_lv_nmos[gds] @n.x23.nsg13_lv_nmos[gmb] @n.x23.nsg13_lv_nmos[cgg] @n.x23.nsg13_lv_nmos[cgs] @n.x23.nsg13_lv_nmos[cgd] @n.x23.nsg13_lv_nmos[cdd] @n.x23.nsg13_lv_nmos[cgsol] @n.x23.nsg13_lv_nmos[cgdol] @n.x23.nsg13_lv_nmos[cjd] @n.x23.nsg13_lv_nmos[vth] @n.x23.nsg13_lv_nmos[vdss] i(vm24) @n.x24.nsg13_lv_nmos[ids] @n.x24.nsg13_lv_nmos[gm] @n.x24.nsg13_lv_nmos[gds] @n.x24.nsg13_lv_nmos[gmb] @n.x24.nsg13_lv_nmos[cgg] @n.x24.nsg13_lv_nmos[cgs] @n.x24.nsg13_lv_nmos[cgd] @n.x24.nsg13_lv_nmos[cdd] @n.x24.nsg13_lv_nmos[cgsol] @n.x24.nsg13_lv_nmos[cgdol] @n.x24.nsg13_lv_nmos[cjd] @n.x24.nsg13_lv_nmos[vth] @n.x24.nsg13_lv_nmos[vdss]
.endc
.end
