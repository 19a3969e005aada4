# LVF rows

This file is written by benches/make_lvf_benches.py from the tables of the cell step and must not be edited. Change benches/lvf_points.csv or the generator and run it again.

## Points

The interval columns name the interval of the Liberty index of the rise or the fall tables that holds the point on its slew or load axis. The sigmas are those of the tables at the point, in ps.

| Bench | Cell | State | Slew (ns) | Load (pF) | Rise slew | Rise load | Fall slew | Fall load | σ cell_rise | σ cell_fall | σ rise_transition | σ fall_transition |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lvf_sg13g2_inv_1_A | sg13g2_inv_1 | A | 0.03 | 0.0019 | first | first | first | first | 0.584 | 0.754 | 0.308 | 0.234 |
| lvf_sg13g2_nand2_1_A_B_1 | sg13g2_nand2_1 | A.B=1 | 2.3 | 0.254 | last | last | last | last | 34.7 | 55.8 | 20.7 | 27.7 |
| lvf_sg13g2_nand2_1_B_A_1 | sg13g2_nand2_1 | B.A=1 | 1.74 | 0.0147 | inner | inner | inner | inner | 14.6 | 26.2 | 4.11 | 4.81 |
| lvf_sg13g2_nor3_1_A_B_0_C_0 | sg13g2_nor3_1 | A.B=0.C=0 | 0.2316 | 0.0483 | inner | inner | inner | inner | 8.15 | 6.61 | 8.77 | 3.79 |
| lvf_sg13g2_nor3_1_B_A_0_C_0 | sg13g2_nor3_1 | B.A=0.C=0 | 0.52 | 0.223 | inner | last | inner | inner | 31.4 | 20.5 | 38.5 | 17.1 |
| lvf_sg13g2_nor3_1_C_A_0_B_0 | sg13g2_nor3_1 | C.A=0.B=0 | 0.067 | 0.0148 | inner | inner | inner | inner | 2.84 | 2.09 | 3.08 | 1.27 |
| lvf_sg13g2_inv_1_A_light_1ns | sg13g2_inv_1 | A | 1.142 | 0.00688 | inner | inner | inner | inner | 9.26 | 15.7 | 2.25 | 3.00 |
| lvf_sg13g2_nand2_1_A_B_1_light_1ns | sg13g2_nand2_1 | A.B=1 | 0.9891 | 0.00683 | inner | inner | inner | inner | 8.17 | 14.0 | 2.01 | 3.10 |
| lvf_sg13g2_inv_1_A_light_mid | sg13g2_inv_1 | A | 0.596 | 0.0055 | inner | inner | inner | inner | 5.10 | 8.99 | 1.47 | 1.85 |
| lvf_sg13g2_inv_1_A_light_slow | sg13g2_inv_1 | A | 2.223 | 0.0029 | last | inner | last | inner | 18.2 | 25.3 | 1.79 | 2.65 |
| lvf_sg13g2_nand2_1_B_A_1_light_mid | sg13g2_nand2_1 | B.A=1 | 0.4419 | 0.0113 | inner | inner | inner | inner | 4.72 | 8.50 | 1.54 | 1.34 |
| lvf_sg13g2_nand2_1_B_A_1_light_slow | sg13g2_nand2_1 | B.A=1 | 1.6 | 0.017 | inner | inner | inner | inner | 13.8 | 25.2 | 4.13 | 4.65 |
| lvf_sg13g2_nor3_1_C_A_0_B_0_light_mid | sg13g2_nor3_1 | C.A=0.B=0 | 0.7265 | 0.0166 | inner | inner | inner | inner | 7.25 | 12.6 | 3.28 | 2.34 |
| lvf_sg13g2_nor3_1_C_A_0_B_0_light_slow | sg13g2_nor3_1 | C.A=0.B=0 | 1.95 | 0.00785 | inner | inner | inner | inner | 16.8 | 26.4 | 4.10 | 3.48 |
| lvf_sg13g2_nand2_1_A_B_1_light_mid | sg13g2_nand2_1 | A.B=1 | 0.55 | 0.0013 | inner | first | inner | first | 4.43 | 7.40 | 0.908 | 1.40 |
| lvf_sg13g2_nor3_1_B_A_0_C_0_light_slow | sg13g2_nor3_1 | B.A=0.C=0 | 2.27 | 0.0013 | last | first | last | first | 19.4 | 28.2 | 2.66 | 2.51 |
| lvf_sg13g2_buf_8_A | sg13g2_buf_8 | A | 0.23 | 0.36 | inner | inner | inner | inner | 4.42 | 2.70 | 4.03 | 1.49 |
| lvf_sg13g2_buf_8_A_light_slow | sg13g2_buf_8 | A | 2.27 | 0.0075 | last | first | last | first | 16.8 | 12.1 | 0.788 | 0.656 |
| lvf_sg13g2_mux2_2_A0_A1_0_S_0 | sg13g2_mux2_2 | A0.A1=0.S=0 | 0.2 | 0.115 | inner | inner | inner | inner | 6.41 | 5.18 | 5.44 | 3.61 |
| lvf_sg13g2_mux2_2_A0_A1_1_S_0 | sg13g2_mux2_2 | A0.A1=1.S=0 | 0.55 | 0.0013 | inner | first | inner | first | 9.34 | 5.79 | 0.775 | 0.379 |
| lvf_sg13g2_mux2_2_A1_A0_0_S_1 | sg13g2_mux2_2 | A1.A0=0.S=1 | 2.27 | 0.04 | last | inner | last | inner | 31.0 | 20.3 | 1.71 | 1.45 |
| lvf_sg13g2_mux2_2_A1_A0_1_S_1 | sg13g2_mux2_2 | A1.A0=1.S=1 | 0.05 | 0.23 | inner | inner | first | inner | 8.86 | 6.91 | 10.8 | 7.47 |
| lvf_sg13g2_mux2_2_S_A0_0_A1_1 | sg13g2_mux2_2 | S.A0=0.A1=1 | 0.83 | 0.45 | inner | last | inner | inner | 22.1 | 14.6 | 20.9 | 14.5 |
| lvf_sg13g2_mux2_2_S_A0_1_A1_0 | sg13g2_mux2_2 | S.A0=1.A1=0 | 1.04 | 0.0105 | inner | inner | inner | inner | 10.1 | 16.8 | 0.620 | 0.583 |
| lvf_sg13g2_xnor2_1_A_B_0 | sg13g2_xnor2_1 | A.B=0 | 2.38 | 0.0014 | last | first | last | first | 18.7 | 29.6 | 3.30 | 3.48 |
| lvf_sg13g2_xnor2_1_A_B_1 | sg13g2_xnor2_1 | A.B=1 | 0.024 | 0.28 | first | last | first | last | 21.5 | 29.8 | 28.1 | 36.6 |
| lvf_sg13g2_xnor2_1_B_A_0 | sg13g2_xnor2_1 | B.A=0 | 0.12 | 0.09 | inner | inner | inner | inner | 10.8 | 10.7 | 13.2 | 12.0 |
| lvf_sg13g2_xnor2_1_B_A_1 | sg13g2_xnor2_1 | B.A=1 | 0.4 | 0.048 | inner | inner | inner | inner | 8.42 | 7.54 | 4.99 | 6.77 |
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_0_C1_0 | sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 2.38 | 0.0014 | last | first | last | first | 17.7 | 30.8 | 2.46 | 3.80 |
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_1_C1_0 | sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | 0.4 | 0.048 | inner | inner | inner | inner | 8.96 | 11.0 | 8.54 | 6.06 |
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_1_B2_0_C1_0 | sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | 0.12 | 0.09 | inner | inner | inner | inner | 13.8 | 11.7 | 16.2 | 12.9 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_0_C1_0 | sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | 0.0295 | 0.273 | first | last | first | last | 32.2 | 29.9 | 40.1 | 36.5 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_1_C1_0 | sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | 0.06 | 0.0014 | inner | first | inner | first | 1.96 | 1.97 | 1.08 | 1.000 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_1_B2_0_C1_0 | sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | 0.4 | 0.053 | inner | inner | inner | inner | 10.0 | 11.1 | 9.87 | 7.24 |
| lvf_sg13g2_a221oi_1_B1_A1_0_A2_0_B2_1_C1_0 | sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | 0.12 | 0.091 | inner | inner | inner | inner | 11.6 | 11.3 | 13.9 | 12.4 |
| lvf_sg13g2_a221oi_1_B1_A1_0_A2_1_B2_1_C1_0 | sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | 0.556 | 0.0014 | inner | first | inner | first | 4.87 | 8.87 | 0.974 | 1.53 |
| lvf_sg13g2_a221oi_1_B1_A1_1_A2_0_B2_1_C1_0 | sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | 0.4 | 0.0525 | inner | inner | inner | inner | 9.38 | 11.1 | 9.45 | 6.52 |
| lvf_sg13g2_a221oi_1_B2_A1_0_A2_0_B1_1_C1_0 | sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | 2.38 | 0.273 | last | last | last | last | 40.6 | 57.2 | 37.9 | 31.0 |
| lvf_sg13g2_a221oi_1_B2_A1_0_A2_1_B1_1_C1_0 | sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | 0.12 | 0.0909 | inner | inner | inner | inner | 13.6 | 11.0 | 16.3 | 12.4 |
| lvf_sg13g2_a221oi_1_B2_A1_1_A2_0_B1_1_C1_0 | sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | 0.4 | 0.0475 | inner | inner | inner | inner | 8.98 | 10.4 | 8.79 | 6.21 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0 | sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | 0.06 | 0.0013 | inner | first | inner | first | 0.977 | 1.28 | 0.433 | 0.287 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_1 | sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | 0.4 | 0.047 | inner | inner | inner | inner | 7.73 | 9.25 | 6.66 | 3.50 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_1_B2_0 | sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | 0.12 | 0.089 | inner | inner | inner | inner | 11.5 | 7.63 | 13.8 | 8.18 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_0 | sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | 0.0295 | 0.28 | first | last | first | last | 32.3 | 20.0 | 41.0 | 25.5 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_1 | sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | 0.4 | 0.054 | inner | inner | inner | inner | 9.27 | 9.63 | 9.24 | 4.07 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_1_B2_0 | sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | 0.12 | 0.0891 | inner | inner | inner | inner | 13.2 | 7.64 | 16.0 | 8.19 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_0 | sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | 0.55 | 0.0014 | inner | first | inner | first | 4.78 | 8.06 | 1.53 | 1.77 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_1 | sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | 0.4 | 0.0535 | inner | inner | inner | inner | 9.41 | 9.62 | 9.38 | 4.18 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_1_B2_0 | sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | 1 | 0.031 | inner | inner | inner | inner | 11.0 | 18.4 | 5.57 | 3.77 |

## Swap figures

A writer that swaps the rise and fall sigma of an arc shows most in the row whose two model sigmas lie furthest apart at its point. The gap of a pair a and b is |a − b| / max(0.1 min(a, b), 0.5 ps), and the figure of a row is the larger gap of its delay pair and its transition pair. tests/test_lvf.py requires the CI configuration to hold the sg13g2_mux2_2 row with the largest figure.

### sg13g2_nand2_1

| Bench | State | Delay gap | Transition gap | Figure |
|---|---|---|---|---|
| lvf_sg13g2_nand2_1_A_B_1 | A.B=1 | 6.09 | 3.37 | 6.09 |
| lvf_sg13g2_nand2_1_B_A_1 | B.A=1 | 8.02 | 1.41 | 8.02 |
| lvf_sg13g2_nand2_1_A_B_1_light_1ns | A.B=1 | 7.11 | 2.18 | 7.11 |
| lvf_sg13g2_nand2_1_B_A_1_light_mid | B.A=1 | 7.57 | 0.397 | 7.57 |
| lvf_sg13g2_nand2_1_B_A_1_light_slow | B.A=1 | 8.30 | 1.03 | 8.30 |
| lvf_sg13g2_nand2_1_A_B_1_light_mid | A.B=1 | 5.95 | 0.988 | 5.95 |

The largest figure of sg13g2_nand2_1 is that of lvf_sg13g2_nand2_1_B_A_1_light_slow, 8.30.

### sg13g2_nor3_1

| Bench | State | Delay gap | Transition gap | Figure |
|---|---|---|---|---|
| lvf_sg13g2_nor3_1_A_B_0_C_0 | A.B=0.C=0 | 2.32 | 9.95 | 9.95 |
| lvf_sg13g2_nor3_1_B_A_0_C_0 | B.A=0.C=0 | 5.35 | 12.5 | 12.5 |
| lvf_sg13g2_nor3_1_C_A_0_B_0 | C.A=0.B=0 | 1.50 | 3.62 | 3.62 |
| lvf_sg13g2_nor3_1_C_A_0_B_0_light_mid | C.A=0.B=0 | 7.36 | 1.88 | 7.36 |
| lvf_sg13g2_nor3_1_C_A_0_B_0_light_slow | C.A=0.B=0 | 5.70 | 1.24 | 5.70 |
| lvf_sg13g2_nor3_1_B_A_0_C_0_light_slow | B.A=0.C=0 | 4.54 | 0.304 | 4.54 |

The largest figure of sg13g2_nor3_1 is that of lvf_sg13g2_nor3_1_B_A_0_C_0, 12.5.

### sg13g2_mux2_2

| Bench | State | Delay gap | Transition gap | Figure |
|---|---|---|---|---|
| lvf_sg13g2_mux2_2_A0_A1_0_S_0 | A0.A1=0.S=0 | 2.37 | 3.65 | 3.65 |
| lvf_sg13g2_mux2_2_A0_A1_1_S_0 | A0.A1=1.S=0 | 6.12 | 0.793 | 6.12 |
| lvf_sg13g2_mux2_2_A1_A0_0_S_1 | A1.A0=0.S=1 | 5.27 | 0.511 | 5.27 |
| lvf_sg13g2_mux2_2_A1_A0_1_S_1 | A1.A0=1.S=1 | 2.83 | 4.42 | 4.42 |
| lvf_sg13g2_mux2_2_S_A0_0_A1_1 | S.A0=0.A1=1 | 5.08 | 4.40 | 5.08 |
| lvf_sg13g2_mux2_2_S_A0_1_A1_0 | S.A0=1.A1=0 | 6.72 | 0.0737 | 6.72 |

The largest figure of sg13g2_mux2_2 is that of lvf_sg13g2_mux2_2_S_A0_1_A1_0, 6.72.

### sg13g2_xnor2_1

| Bench | State | Delay gap | Transition gap | Figure |
|---|---|---|---|---|
| lvf_sg13g2_xnor2_1_A_B_0 | A.B=0 | 5.83 | 0.370 | 5.83 |
| lvf_sg13g2_xnor2_1_A_B_1 | A.B=1 | 3.89 | 3.04 | 3.89 |
| lvf_sg13g2_xnor2_1_B_A_0 | B.A=0 | 0.180 | 0.987 | 0.987 |
| lvf_sg13g2_xnor2_1_B_A_1 | B.A=1 | 1.16 | 3.57 | 3.57 |

The largest figure of sg13g2_xnor2_1 is that of lvf_sg13g2_xnor2_1_A_B_0, 5.83.

### sg13g2_a221oi_1

| Bench | State | Delay gap | Transition gap | Figure |
|---|---|---|---|---|
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_0_C1_0 | A1.A2=1.B1=0.B2=0.C1=0 | 7.45 | 2.67 | 7.45 |
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_1_C1_0 | A1.A2=1.B1=0.B2=1.C1=0 | 2.30 | 4.09 | 4.09 |
| lvf_sg13g2_a221oi_1_A1_A2_1_B1_1_B2_0_C1_0 | A1.A2=1.B1=1.B2=0.C1=0 | 1.78 | 2.56 | 2.56 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_0_C1_0 | A2.A1=1.B1=0.B2=0.C1=0 | 0.759 | 0.989 | 0.989 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_1_C1_0 | A2.A1=1.B1=0.B2=1.C1=0 | 0.0170 | 0.152 | 0.152 |
| lvf_sg13g2_a221oi_1_A2_A1_1_B1_1_B2_0_C1_0 | A2.A1=1.B1=1.B2=0.C1=0 | 1.11 | 3.62 | 3.62 |
| lvf_sg13g2_a221oi_1_B1_A1_0_A2_0_B2_1_C1_0 | B1.A1=0.A2=0.B2=1.C1=0 | 0.258 | 1.14 | 1.14 |
| lvf_sg13g2_a221oi_1_B1_A1_0_A2_1_B2_1_C1_0 | B1.A1=0.A2=1.B2=1.C1=0 | 7.99 | 1.11 | 7.99 |
| lvf_sg13g2_a221oi_1_B1_A1_1_A2_0_B2_1_C1_0 | B1.A1=1.A2=0.B2=1.C1=0 | 1.82 | 4.49 | 4.49 |
| lvf_sg13g2_a221oi_1_B2_A1_0_A2_0_B1_1_C1_0 | B2.A1=0.A2=0.B1=1.C1=0 | 4.10 | 2.23 | 4.10 |
| lvf_sg13g2_a221oi_1_B2_A1_0_A2_1_B1_1_C1_0 | B2.A1=0.A2=1.B1=1.C1=0 | 2.38 | 3.13 | 3.13 |
| lvf_sg13g2_a221oi_1_B2_A1_1_A2_0_B1_1_C1_0 | B2.A1=1.A2=0.B1=1.C1=0 | 1.60 | 4.15 | 4.15 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0 | C1.A1=0.A2=0.B1=0.B2=0 | 0.601 | 0.292 | 0.601 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_1 | C1.A1=0.A2=0.B1=0.B2=1 | 1.96 | 6.32 | 6.32 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_1_B2_0 | C1.A1=0.A2=0.B1=1.B2=0 | 5.06 | 6.83 | 6.83 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_0 | C1.A1=0.A2=1.B1=0.B2=0 | 6.18 | 6.03 | 6.18 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_1 | C1.A1=0.A2=1.B1=0.B2=1 | 0.384 | 10.4 | 10.4 |
| lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_1_B2_0 | C1.A1=0.A2=1.B1=1.B2=0 | 7.23 | 9.55 | 9.55 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_0 | C1.A1=1.A2=0.B1=0.B2=0 | 6.57 | 0.482 | 6.57 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_1 | C1.A1=1.A2=0.B1=0.B2=1 | 0.222 | 10.4 | 10.4 |
| lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_1_B2_0 | C1.A1=1.A2=0.B1=1.B2=0 | 6.66 | 3.60 | 6.66 |

The largest figure of sg13g2_a221oi_1 is that of lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_1, 10.4.
