# Cell arcs and sigma

This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8 sg13g2_mux2_2 --out build/cells --report reports/cells.md` at commit 41c220d785b2-dirty, with 6 workers on 6 cores.

## Method

Each arc state is one input pin with one assignment of the side inputs under which the output follows that pin. Every measured edge starts from the DC operating point of the cell, with the input held at its starting level, so that each edge is taken from a settled cell. A sensitivity netlist serves one state and input edge. It holds a nominal copy of the cell and one copy for each transistor and parameter: a 1.25 mV source in series with the gate for the threshold, and alters of `factuo` by 0.25%, `w` by 0.25% of W and `l` by 0.5 nm on the PSP instance. It runs up to 6 slews and loads, each from its own DC operating point. Delays are taken between the 50 % points and transitions between the 20 % and 80 % points. The sigma of each quantity is the root of Σ_i Σ_p (∂X/∂p_i)² σ_p²(W_i, L_i), with the per-device constants of the mismatch step at each transistor's total W and L.

Each input edge starts after 10 maximum steps, and the window ends 2 times the delay plus output slew after the input's 50 % point. The delay and slew come from a nominal probe on the kit's index and from the nominal copies of earlier runs elsewhere. The maximum step is the 20–80 % time of the output over 25. Crossings are read on a cubic through the four nearest time points.

The sensitivities of each state and input edge are run on their own index and read between its points by the monotone cubic in the logarithm of slew and load. At the geometric centre of every interval pair the sigma from the interpolated derivatives is compared with the sigma of a direct run, and it must stay within 2% of it or 0.1 ps. The delay and transition tables of each output edge come from one-copy runs on that edge's Liberty index, and its sigma tables from the interpolated sensitivities. At the centre of every interval pair of a Liberty index, bilinear interpolation must meet a one-copy run within 5% or 2 ps, and the sigma from the sensitivities within 1% or 0.05 ps, for every state and every default arc. Where a centre misses, the midpoints of its four sides decide which axis gains the midpoint of its interval, or both where no side misses, and the centres of the new index are checked again. A sensitivity index is refined at most 6 times to at most 20 points on an axis, and a Liberty index at most 6 times to at most 32 points.

## Cells

| Cell | Function | States built | Sensitivity indexes, rising and falling input | Liberty indexes, rising and falling output | Worst sensitivity centre over allowance | Worst Liberty centre over allowance | Interpolation met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | `!A` | 1 of 1 | A 10 × 13 and 11 × 11 | 19 × 22 and 26 × 27 | 0.93 | 0.95 | yes |
| sg13g2_nand2_1 | `!A|!B` | 2 of 2 | A.B=1 11 × 12 and 9 × 10; B.A=1 11 × 12 and 10 × 10 | 20 × 21 and 24 × 26 | 0.97 | 0.90 | yes |
| sg13g2_nor3_1 | `(!A&!B&!C)` | 3 of 3 | A.B=0.C=0 10 × 11 and 8 × 10; B.A=0.C=0 11 × 11 and 10 × 10; C.A=0.B=0 11 × 11 and 9 × 13 | 19 × 23 and 24 × 26 | 0.99 | 0.98 | yes |
| sg13g2_buf_8 | `A` | 1 of 1 | A 7 × 9 and 8 × 8 | 9 × 12 and 9 × 12 | 0.65 | 0.96 | yes |
| sg13g2_mux2_2 | `(A0&!S)|(A1&S)` | 6 of 6 | A0.A1=0.S=0 7 × 9 and 7 × 9; A0.A1=1.S=0 7 × 10 and 7 × 8; A1.A0=0.S=1 7 × 9 and 7 × 9; A1.A0=1.S=1 7 × 10 and 7 × 8; S.A0=0.A1=1 7 × 9 and 7 × 8; S.A0=1.A1=0 7 × 8 and 7 × 8 | 17 × 22 and 14 × 23 | 0.99 | 0.84 | yes |

Errors at centres are given as the largest ratio of error to allowance, which is above 1 where interpolation misses. The worst centre of each index after its last check is given below, the error being interpolation less the direct value. For the sensitivities it is the error of the sigma that the interpolated derivatives give, and the last column gives the sigma of the difference between interpolated and direct derivatives, which bounds it.

| Cell | Index | Over allowance | Slew (ns) | Load (pF) | Quantity | Error (ps) | Error (%) | Difference of the derivatives (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | sensitivities, A, input rise | 0.93 | 0.239407 | 0.0442784 | fall_transition | -0.093 | -2.72% | 0.100 |
| sg13g2_inv_1 | sensitivities, A, input fall | 0.65 | 0.459434 | 0.204519 | cell_rise | +0.220 | +1.31% | 0.221 |
| sg13g2_inv_1 | Liberty rise tables, A | 0.82 | 1.72965 | 0.0206 | sigma_rise_transition | -0.041 | -0.90% | |
| sg13g2_inv_1 | Liberty fall tables, A | 0.95 | 0.874125 | 0.008 | sigma_fall_transition | -0.047 | -1.72% | |
| sg13g2_nand2_1 | sensitivities, A.B=1, input rise | 0.97 | 1.06594 | 0.0836564 | fall_transition | +0.173 | +1.94% | 0.185 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input fall | 0.82 | 0.239407 | 0.0502713 | rise_transition | +0.082 | +1.88% | 0.083 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input rise | 0.94 | 0.899628 | 0.0502713 | fall_transition | +0.099 | +1.89% | 0.143 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input fall | 0.87 | 0.239407 | 0.0502713 | rise_transition | +0.087 | +1.95% | 0.088 |
| sg13g2_nand2_1 | Liberty rise tables, B.A=1 | 0.88 | 0.0381 | 0.04545 | sigma_rise_transition | -0.044 | -0.90% | |
| sg13g2_nand2_1 | Liberty fall tables, A.B=1 | 0.90 | 1.18522 | 0.008 | sigma_fall_transition | -0.045 | -1.22% | |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input rise | 0.91 | 0.459434 | 0.122712 | fall_transition | +0.163 | +1.81% | 0.165 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input fall | 0.52 | 1.77956 | 0.00717398 | rise_transition | +0.052 | +2.16% | 0.139 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input rise | 0.99 | 2.11236 | 0.0157785 | fall_transition | +0.104 | +1.98% | 0.109 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input fall | 0.59 | 0.899628 | 0.0021994 | rise_transition | +0.059 | +3.96% | 0.125 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input rise | 0.99 | 0.239407 | 0.122712 | cell_fall | +0.206 | +1.98% | 0.206 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input fall | 0.78 | 0.389021 | 0.0283406 | rise_transition | +0.078 | +1.65% | 0.084 |
| sg13g2_nor3_1 | Liberty rise tables, B.A=0.C=0 | 0.88 | 0.0381 | 0.0017 | sigma_cell_rise | +0.044 | +3.33% | |
| sg13g2_nor3_1 | Liberty fall tables, B.A=0.C=0 | 0.98 | 0.0771 | 0.0273 | sigma_fall_transition | +0.049 | +2.10% | |
| sg13g2_buf_8 | sensitivities, A, input rise | 0.65 | 0.899628 | 0.0973347 | rise_transition | +0.065 | +6.85% | 0.100 |
| sg13g2_buf_8 | sensitivities, A, input fall | 0.41 | 1.77956 | 0.00369893 | cell_fall | +0.079 | +0.82% | 0.089 |
| sg13g2_buf_8 | Liberty rise tables, A | 0.96 | 0.9519 | 0.14065 | sigma_cell_rise | -0.084 | -0.96% | |
| sg13g2_buf_8 | Liberty fall tables, A | 0.74 | 1.8852 | 2.16 | sigma_cell_fall | +0.095 | +0.74% | |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input rise | 0.47 | 0.0423882 | 0.00261554 | cell_rise | +0.047 | +2.26% | 0.057 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input fall | 0.62 | 0.239407 | 0.00261554 | fall_transition | -0.062 | -11.42% | 0.110 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 0.72 | 0.899628 | 0.0110638 | rise_transition | -0.072 | -6.34% | 0.098 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 0.60 | 0.459434 | 0.017893 | fall_transition | +0.060 | +10.52% | 0.095 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input rise | 0.48 | 0.0423882 | 0.00261554 | cell_rise | +0.048 | +2.31% | 0.057 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input fall | 0.64 | 0.239407 | 0.00261554 | fall_transition | -0.064 | -11.61% | 0.111 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input rise | 0.72 | 0.899628 | 0.0110638 | rise_transition | -0.072 | -6.33% | 0.098 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input fall | 0.60 | 0.459434 | 0.017893 | fall_transition | +0.060 | +10.36% | 0.094 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 0.41 | 1.77956 | 0.0289377 | cell_rise | +0.217 | +0.82% | 0.218 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input fall | 0.59 | 0.899628 | 0.017893 | fall_transition | +0.059 | +9.17% | 0.105 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input rise | 0.48 | 1.77956 | 0.017893 | fall_transition | +0.048 | +6.56% | 0.062 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input fall | 0.99 | 1.77956 | 0.017893 | rise_transition | +0.099 | +11.11% | 0.105 |
| sg13g2_mux2_2 | Liberty rise tables, A0.A1=1.S=0 | 0.84 | 1.72965 | 0.001716 | sigma_rise_transition | +0.042 | +3.38% | |
| sg13g2_mux2_2 | Liberty fall tables, default.A1 | 0.77 | 1.10745 | 0.041075 | sigma_fall_transition | +0.039 | +3.58% | |

Each check of the refinement is given below, the first on the kit's index.

| Cell | Index | Check | Slews × loads | Centres | Missed | Worst over allowance | Added slews | Added loads |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | sensitivities, A, input rise | 0 | 7 × 7 | 36 | 11 | 10.57 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.0302093, 0.0502713 |
| sg13g2_inv_1 | sensitivities, A, input rise | 1 | 10 × 10 | 81 | 8 | 2.21 | none | 0.0021994, 0.0106393, 0.232379 |
| sg13g2_inv_1 | sensitivities, A, input rise | 2 | 10 × 13 | 108 | 0 | 0.93 | none | none |
| sg13g2_inv_1 | sensitivities, A, input fall | 0 | 7 × 7 | 36 | 7 | 6.64 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_inv_1 | sensitivities, A, input fall | 1 | 9 × 9 | 64 | 2 | 1.20 | 0.899628 | 0.0106393 |
| sg13g2_inv_1 | sensitivities, A, input fall | 2 | 10 × 10 | 81 | 1 | 1.07 | 1.06594 | 0.232379 |
| sg13g2_inv_1 | sensitivities, A, input fall | 3 | 11 × 11 | 100 | 0 | 0.65 | none | none |
| sg13g2_inv_1 | Liberty, rise tables | 0 | 7 × 7 | 36 | 20 | 14.31 | 0.0576, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
| sg13g2_inv_1 | Liberty, rise tables | 1 | 12 × 13 | 132 | 22 | 5.70 | 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.04545, 0.0756, 0.126 |
| sg13g2_inv_1 | Liberty, rise tables | 2 | 16 × 19 | 270 | 20 | 2.73 | 0.1353 | 0.0038, 0.0094 |
| sg13g2_inv_1 | Liberty, rise tables | 3 | 17 × 21 | 320 | 6 | 1.43 | 1.02967, 1.18522 | 0.0024 |
| sg13g2_inv_1 | Liberty, rise tables | 4 | 19 × 22 | 378 | 0 | 0.82 | none | none |
| sg13g2_inv_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 24 | 19.62 | 0.0576, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
| sg13g2_inv_1 | Liberty, fall tables | 1 | 11 × 13 | 120 | 34 | 8.43 | 0.1353, 0.2517, 0.40725, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.05835, 0.0756, 0.126 |
| sg13g2_inv_1 | Liberty, fall tables | 2 | 19 × 19 | 324 | 31 | 3.50 | 0.11595, 0.718575, 1.41855, 1.72965, 2.04075 | 0.0038, 0.0094, 0.015, 0.0206, 0.04545, 0.0702 |
| sg13g2_inv_1 | Liberty, fall tables | 3 | 24 × 25 | 552 | 6 | 1.15 | 0.0381, 0.21285 | 0.0024, 0.0108 |
| sg13g2_inv_1 | Liberty, fall tables | 4 | 26 × 27 | 650 | 0 | 0.95 | none | none |
| sg13g2_nand2_1 | sensitivities, A.B=1, input rise | 0 | 7 × 7 | 36 | 10 | 9.31 | 0.0423882, 0.239407, 0.899628, 1.77956 | 0.00483735, 0.0302093, 0.0502713 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input rise | 1 | 11 × 10 | 90 | 7 | 1.68 | none | 0.0021994, 0.0106393 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input rise | 2 | 11 × 12 | 110 | 0 | 0.97 | none | none |
| sg13g2_nand2_1 | sensitivities, A.B=1, input fall | 0 | 7 × 7 | 36 | 8 | 5.42 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input fall | 1 | 9 × 9 | 64 | 1 | 1.12 | none | 0.0106393 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input fall | 2 | 9 × 10 | 72 | 0 | 0.82 | none | none |
| sg13g2_nand2_1 | sensitivities, B.A=1, input rise | 0 | 7 × 7 | 36 | 6 | 7.45 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input rise | 1 | 9 × 9 | 64 | 6 | 1.43 | 0.0639898, 2.11236 | 0.0021994, 0.0106393, 0.0265875 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input rise | 2 | 11 × 12 | 110 | 0 | 0.94 | none | none |
| sg13g2_nand2_1 | sensitivities, B.A=1, input fall | 0 | 7 × 7 | 36 | 6 | 4.81 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input fall | 1 | 9 × 9 | 64 | 2 | 1.13 | 0.0639898 | 0.0106393 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input fall | 2 | 10 × 10 | 81 | 0 | 0.87 | none | none |
| sg13g2_nand2_1 | Liberty, rise tables | 0 | 7 × 7 | 36 | 20 | 11.06 | 0.0576, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0864, 0.144 |
| sg13g2_nand2_1 | Liberty, rise tables | 1 | 12 × 11 | 110 | 24 | 3.94 | 0.21285, 0.56295, 0.79635, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.0519, 0.0756, 0.126 |
| sg13g2_nand2_1 | Liberty, rise tables | 2 | 17 × 17 | 256 | 16 | 2.14 | 0.29055, 1.41855, 1.72965 | 0.0038, 0.0094, 0.0702 |
| sg13g2_nand2_1 | Liberty, rise tables | 3 | 20 × 20 | 361 | 2 | 1.10 | none | 0.0024 |
| sg13g2_nand2_1 | Liberty, rise tables | 4 | 20 × 21 | 380 | 0 | 0.88 | none | none |
| sg13g2_nand2_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 24 | 20.40 | 0.0576, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144 |
| sg13g2_nand2_1 | Liberty, fall tables | 1 | 12 × 12 | 121 | 33 | 9.03 | 0.0381, 0.1353, 0.40725, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.04545, 0.05835, 0.0756, 0.126 |
| sg13g2_nand2_1 | Liberty, fall tables | 2 | 20 × 19 | 342 | 29 | 3.70 | 0.21285, 1.41855, 1.72965, 2.04075 | 0.0038, 0.0094, 0.015, 0.02535, 0.0351, 0.0702 |
| sg13g2_nand2_1 | Liberty, fall tables | 3 | 24 × 25 | 552 | 3 | 1.13 | none | 0.0024 |
| sg13g2_nand2_1 | Liberty, fall tables | 4 | 24 × 26 | 575 | 0 | 0.90 | none | none |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input rise | 0 | 7 × 7 | 36 | 8 | 5.38 | 0.0423882, 1.77956 | 0.00483735, 0.139427 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input rise | 1 | 9 × 9 | 64 | 1 | 1.76 | none | 0.0106393 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input rise | 2 | 9 × 10 | 72 | 1 | 1.28 | 1.49919 | 0.0157785 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input rise | 3 | 10 × 11 | 90 | 0 | 0.91 | none | none |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input fall | 0 | 7 × 7 | 36 | 7 | 3.56 | 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input fall | 1 | 8 × 9 | 56 | 4 | 1.29 | none | 0.0106393 |
| sg13g2_nor3_1 | sensitivities, A.B=0.C=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.52 | none | none |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input rise | 0 | 7 × 7 | 36 | 10 | 7.49 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.139427 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input rise | 1 | 10 × 9 | 72 | 3 | 1.62 | 0.759264 | 0.0106393, 0.232379 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input rise | 2 | 11 × 11 | 100 | 0 | 0.99 | none | none |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input fall | 0 | 7 × 7 | 36 | 7 | 3.97 | 0.239407, 0.459434, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input fall | 1 | 10 × 9 | 72 | 5 | 1.42 | none | 0.0106393 |
| sg13g2_nor3_1 | sensitivities, B.A=0.C=0, input fall | 2 | 10 × 10 | 81 | 0 | 0.59 | none | none |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input rise | 0 | 7 × 7 | 36 | 11 | 6.61 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.139427 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input rise | 1 | 10 × 9 | 72 | 6 | 1.59 | 0.759264 | 0.0106393, 0.232379 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input rise | 2 | 11 × 11 | 100 | 0 | 0.99 | none | none |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input fall | 0 | 7 × 7 | 36 | 8 | 7.42 | none | 0.00483735, 0.0302093 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input fall | 1 | 7 × 9 | 48 | 6 | 2.00 | 0.459434 | 0.0021994, 0.0106393, 0.0265875 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input fall | 2 | 8 × 12 | 77 | 1 | 1.72 | 1.77956 | 0.0157785 |
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input fall | 3 | 9 × 13 | 96 | 0 | 0.78 | none | none |
| sg13g2_nor3_1 | Liberty, rise tables | 0 | 7 × 7 | 36 | 18 | 20.29 | 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0864 |
| sg13g2_nor3_1 | Liberty, rise tables | 1 | 11 × 10 | 90 | 20 | 8.24 | 0.1353, 0.79635, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0519, 0.0756 |
| sg13g2_nor3_1 | Liberty, rise tables | 2 | 15 × 14 | 182 | 19 | 3.18 | 1.41855 | 0.0038, 0.0094, 0.015, 0.0273, 0.0351, 0.04545 |
| sg13g2_nor3_1 | Liberty, rise tables | 3 | 16 × 20 | 285 | 4 | 1.24 | 0.0576, 0.56295, 1.10745 | 0.0024, 0.0052, 0.008 |
| sg13g2_nor3_1 | Liberty, rise tables | 4 | 19 × 23 | 396 | 0 | 0.88 | none | none |
| sg13g2_nor3_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 24 | 15.00 | 0.0576, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
| sg13g2_nor3_1 | Liberty, fall tables | 1 | 12 × 13 | 132 | 36 | 5.27 | 0.0381, 0.40725, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0756, 0.126, 0.162, 0.21 |
| sg13g2_nor3_1 | Liberty, fall tables | 2 | 19 × 19 | 324 | 31 | 2.55 | 0.718575, 0.874125, 1.41855, 1.72965, 2.04075 | 0.0038, 0.0094, 0.015, 0.0206, 0.04545, 0.0702 |
| sg13g2_nor3_1 | Liberty, fall tables | 3 | 24 × 25 | 552 | 6 | 1.46 | none | 0.0024 |
| sg13g2_nor3_1 | Liberty, fall tables | 4 | 24 × 26 | 575 | 0 | 0.98 | none | none |
| sg13g2_buf_8 | sensitivities, A, input rise | 0 | 7 × 7 | 36 | 6 | 3.21 | none | 0.0136821 |
| sg13g2_buf_8 | sensitivities, A, input rise | 1 | 7 × 8 | 42 | 4 | 2.04 | none | 0.0506092 |
| sg13g2_buf_8 | sensitivities, A, input rise | 2 | 7 × 9 | 48 | 0 | 0.65 | none | none |
| sg13g2_buf_8 | sensitivities, A, input fall | 0 | 7 × 7 | 36 | 1 | 1.15 | 0.0423882 | 0.0136821 |
| sg13g2_buf_8 | sensitivities, A, input fall | 1 | 8 × 8 | 49 | 0 | 0.41 | none | none |
| sg13g2_buf_8 | Liberty, rise tables | 0 | 7 × 7 | 36 | 6 | 3.81 | 1.8852 | 0.0941, 0.2496 |
| sg13g2_buf_8 | Liberty, rise tables | 1 | 8 × 9 | 56 | 5 | 2.62 | none | 0.04755 |
| sg13g2_buf_8 | Liberty, rise tables | 2 | 8 × 10 | 63 | 2 | 1.27 | 0.4851 | 0.024275, 0.070825 |
| sg13g2_buf_8 | Liberty, rise tables | 3 | 9 × 12 | 88 | 0 | 0.96 | none | none |
| sg13g2_buf_8 | Liberty, fall tables | 0 | 7 × 7 | 36 | 9 | 1.53 | 0.9519 | 0.0941, 0.2496, 1.152, 1.92 |
| sg13g2_buf_8 | Liberty, fall tables | 1 | 8 × 11 | 70 | 1 | 1.07 | 0.0576 | 0.04755 |
| sg13g2_buf_8 | Liberty, fall tables | 2 | 9 × 12 | 88 | 0 | 0.74 | none | none |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input rise | 0 | 7 × 7 | 36 | 4 | 2.23 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input rise | 1 | 7 × 8 | 42 | 1 | 1.23 | none | 0.017893 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input rise | 2 | 7 × 9 | 48 | 0 | 0.47 | none | none |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input fall | 0 | 7 × 7 | 36 | 4 | 2.58 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input fall | 1 | 7 × 8 | 42 | 2 | 2.86 | none | 0.017893 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input fall | 2 | 7 × 9 | 48 | 0 | 0.62 | none | none |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 0 | 7 × 7 | 36 | 5 | 2.58 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 1 | 7 × 8 | 42 | 3 | 2.97 | none | 0.00261554, 0.017893 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 2 | 7 × 10 | 54 | 0 | 0.72 | none | none |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 0 | 7 × 7 | 36 | 4 | 1.47 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 1 | 7 × 8 | 42 | 0 | 0.60 | none | none |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input rise | 0 | 7 × 7 | 36 | 4 | 2.23 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input rise | 1 | 7 × 8 | 42 | 1 | 1.23 | none | 0.017893 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input rise | 2 | 7 × 9 | 48 | 0 | 0.48 | none | none |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input fall | 0 | 7 × 7 | 36 | 4 | 2.60 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input fall | 1 | 7 × 8 | 42 | 2 | 2.89 | none | 0.017893 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input fall | 2 | 7 × 9 | 48 | 0 | 0.64 | none | none |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input rise | 0 | 7 × 7 | 36 | 5 | 2.57 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input rise | 1 | 7 × 8 | 42 | 3 | 2.95 | none | 0.00261554, 0.017893 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input rise | 2 | 7 × 10 | 54 | 0 | 0.72 | none | none |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input fall | 0 | 7 × 7 | 36 | 4 | 1.47 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input fall | 1 | 7 × 8 | 42 | 0 | 0.60 | none | none |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 0 | 7 × 7 | 36 | 4 | 2.28 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 1 | 7 × 8 | 42 | 2 | 1.14 | none | 0.017893 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 2 | 7 × 9 | 48 | 0 | 0.41 | none | none |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input fall | 0 | 7 × 7 | 36 | 4 | 1.36 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input fall | 1 | 7 × 8 | 42 | 0 | 0.59 | none | none |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input rise | 0 | 7 × 7 | 36 | 6 | 1.37 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input rise | 1 | 7 × 8 | 42 | 0 | 0.48 | none | none |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input fall | 0 | 7 × 7 | 36 | 6 | 2.34 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input fall | 1 | 7 × 8 | 42 | 0 | 0.99 | none | none |
| sg13g2_mux2_2 | Liberty, rise tables | 0 | 7 × 7 | 36 | 27 | 8.36 | 0.0576, 0.1353, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0239, 0.0624, 0.1038, 0.1728, 0.288 |
| sg13g2_mux2_2 | Liberty, rise tables | 1 | 13 × 12 | 132 | 22 | 6.54 | 0.0381, 1.5741 | 0.01245, 0.03535, 0.0546 |
| sg13g2_mux2_2 | Liberty, rise tables | 2 | 15 × 15 | 196 | 18 | 2.82 | 2.1963 | 0.006725, 0.018175, 0.029625 |
| sg13g2_mux2_2 | Liberty, rise tables | 3 | 16 × 18 | 255 | 11 | 2.97 | 0.79635 | 0.003863, 0.009587, 0.026763 |
| sg13g2_mux2_2 | Liberty, rise tables | 4 | 17 × 21 | 320 | 8 | 1.92 | none | 0.002432 |
| sg13g2_mux2_2 | Liberty, rise tables | 5 | 17 × 22 | 336 | 0 | 0.84 | none | none |
| sg13g2_mux2_2 | Liberty, fall tables | 0 | 7 × 7 | 36 | 16 | 6.05 | 0.1353, 0.9519, 1.8852 | 0.0239, 0.0624, 0.1038, 0.1728, 0.288, 0.48 |
| sg13g2_mux2_2 | Liberty, fall tables | 1 | 10 × 13 | 108 | 17 | 4.43 | 1.5741, 2.1963 | 0.01245, 0.03535, 0.0546, 0.0702, 0.0909 |
| sg13g2_mux2_2 | Liberty, fall tables | 2 | 12 × 18 | 187 | 17 | 3.02 | 0.4851, 0.79635 | 0.006725, 0.018175, 0.029625 |
| sg13g2_mux2_2 | Liberty, fall tables | 3 | 14 × 21 | 260 | 8 | 2.24 | none | 0.003863 |
| sg13g2_mux2_2 | Liberty, fall tables | 4 | 14 × 22 | 273 | 8 | 1.44 | none | 0.002432 |
| sg13g2_mux2_2 | Liberty, fall tables | 5 | 14 × 23 | 286 | 0 | 0.77 | none | none |

## Arc states

| Cell | State | Pin | when | Sense |
|---|---|---|---|---|
| sg13g2_inv_1 | A | A | (none) | negative_unate |
| sg13g2_nand2_1 | A.B=1 | A | B | negative_unate |
| sg13g2_nand2_1 | B.A=1 | B | A | negative_unate |
| sg13g2_nor3_1 | A.B=0.C=0 | A | !B&!C | negative_unate |
| sg13g2_nor3_1 | B.A=0.C=0 | B | !A&!C | negative_unate |
| sg13g2_nor3_1 | C.A=0.B=0 | C | !A&!B | negative_unate |
| sg13g2_buf_8 | A | A | (none) | positive_unate |
| sg13g2_mux2_2 | A0.A1=0.S=0 | A0 | !A1&!S | positive_unate |
| sg13g2_mux2_2 | A0.A1=1.S=0 | A0 | A1&!S | positive_unate |
| sg13g2_mux2_2 | A1.A0=0.S=1 | A1 | !A0&S | positive_unate |
| sg13g2_mux2_2 | A1.A0=1.S=1 | A1 | A0&S | positive_unate |
| sg13g2_mux2_2 | S.A0=0.A1=1 | S | !A0&A1 | positive_unate |
| sg13g2_mux2_2 | S.A0=1.A1=0 | S | A0&!A1 | negative_unate |

## Second simulations

Each figure is the worst relative difference over cell_rise, cell_fall, rise_transition and fall_transition at the cell's middle point. The allowance of each is 1%.

| Cell | State | Slew (ns) | Load (pF) | One-sided against central sigma | Gate source against delvto sigma | Many copies against one copy at 1 ps | delvto in the same sense | Met |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.29% (fall_transition) | -0.30% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | -0.28% (fall_transition) | -0.30% (cell_rise) | +0.02% (rise_transition) | yes | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | -0.30% (fall_transition) | -0.34% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_buf_8 | A | 0.3294 | 0.5184 | -0.34% (fall_transition) | -0.34% (cell_fall) | +0.01% (fall_transition) | yes | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.3294 | 0.1296 | -0.31% (fall_transition) | -0.49% (cell_fall) | +0.02% (fall_transition) | yes | yes |

The window rule is held against a window whose lead and time after the input edge are 3 times as long, at the smallest and the middle point of every state. The nominal values must agree within 0.2% and the sigma within 1%.

| Cell | State | Slew (ns) | Load (pF) | Nominal | Sigma | Met |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.001% (cell_rise) | +0.120% (rise_transition) | yes |
| sg13g2_nand2_1 | A.B=1 | 0.0186 | 0.001 | +0.000% (fall_transition) | -0.001% (fall_transition) | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | +0.000% (cell_fall) | -0.003% (fall_transition) | yes |
| sg13g2_nand2_1 | B.A=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_nand2_1 | B.A=1 | 0.3294 | 0.0648 | -0.000% (cell_fall) | -0.001% (fall_transition) | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | +0.000% (cell_fall) | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | +0.000% (rise_transition) | -0.006% (rise_transition) | yes |
| sg13g2_nor3_1 | B.A=0.C=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_nor3_1 | B.A=0.C=0 | 0.3294 | 0.0648 | +0.001% (rise_transition) | +0.023% (rise_transition) | yes |
| sg13g2_nor3_1 | C.A=0.B=0 | 0.0186 | 0.001 | +0.000% (rise_transition) | -0.001% (rise_transition) | yes |
| sg13g2_nor3_1 | C.A=0.B=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.001% (rise_transition) | yes |
| sg13g2_buf_8 | A | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (rise_transition) | yes |
| sg13g2_buf_8 | A | 0.3294 | 0.5184 | -0.000% (cell_rise) | +0.000% (cell_fall) | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.0186 | 0.001 | -0.000% (rise_transition) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.3294 | 0.1296 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A0.A1=1.S=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A0.A1=1.S=0 | 0.3294 | 0.1296 | -0.000% (cell_rise) | +0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A1.A0=0.S=1 | 0.0186 | 0.001 | -0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A1.A0=0.S=1 | 0.3294 | 0.1296 | +0.000% (cell_rise) | -0.000% (cell_rise) | yes |
| sg13g2_mux2_2 | A1.A0=1.S=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A1.A0=1.S=1 | 0.3294 | 0.1296 | +0.000% (cell_fall) | -0.000% (cell_rise) | yes |
| sg13g2_mux2_2 | S.A0=0.A1=1 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=0.A1=1 | 0.3294 | 0.1296 | -0.000% (cell_fall) | +0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=1.A1=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=1.A1=0 | 0.3294 | 0.1296 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |

## Transistor shares of the delay variance

The tables give, for every arc state at the cell's middle point, each transistor's sigma of each parameter and its share of the variance of cell_rise and cell_fall. Shares of one edge add up to 100 % over the whole table.

### sg13g2_inv_1, A

At 0.3294 ns and 0.0648 pF, cell_rise is 366.88 ± 6.892 ps and cell_fall 333.14 ± 8.963 ps. The transition sigmas are 5.549 ps rising and 4.954 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.1% | 9.3% | 1.3% | 0.4% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.9% | 4.4% | 1.1% | 59.5% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nand2_1, A.B=1

At 0.3294 ns and 0.0648 pF, cell_rise is 369.98 ± 6.959 ps and cell_fall 451.65 ± 10.770 ps. The transition sigmas are 5.621 ps rising and 7.622 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.7% | 4.4% | 1.1% | 59.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.1% | 2.2% | 0.4% | 0.3% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 84.4% | 5.9% | 0.8% | 0.8% |

### sg13g2_nand2_1, B.A=1

At 0.3294 ns and 0.0648 pF, cell_rise is 375.24 ± 7.071 ps and cell_fall 436.98 ± 10.353 ps. The transition sigmas are 5.713 ps rising and 7.970 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.5% | 4.5% | 1.1% | 59.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 69.7% | 7.9% | 1.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 18.6% | 2.0% | 0.3% | 0.1% |

### sg13g2_nor3_1, A.B=0.C=0

At 0.3294 ns and 0.0648 pF, cell_rise is 739.54 ± 10.502 ps and cell_fall 339.67 ± 8.962 ps. The transition sigmas are 11.489 ps rising and 4.959 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.9% | 1.4% | 0.3% | 16.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.3% | 1.3% | 0.3% | 15.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.4% | 2.6% | 0.7% | 27.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nor3_1, B.A=0.C=0

At 0.3294 ns and 0.0648 pF, cell_rise is 750.57 ± 10.283 ps and cell_fall 335.50 ± 8.855 ps. The transition sigmas are 11.429 ps rising and 4.852 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 13.6% | 1.2% | 0.2% | 14.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 21.5% | 2.7% | 0.7% | 27.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.9% | 1.2% | 0.5% | 15.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.0% | 9.3% | 1.3% | 0.4% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nor3_1, C.A=0.B=0

At 0.3294 ns and 0.0648 pF, cell_rise is 748.19 ± 10.317 ps and cell_fall 330.22 ± 8.736 ps. The transition sigmas are 11.294 ps rising and 4.730 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.7% | 2.4% | 0.5% | 28.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.5% | 1.2% | 0.4% | 13.8% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.5% | 1.0% | 0.4% | 12.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.2% | 9.2% | 1.2% | 0.4% |

### sg13g2_buf_8, A

At 0.3294 ns and 0.5184 pF, cell_rise is 331.84 ± 6.025 ps and cell_fall 308.24 ± 3.427 ps. The transition sigmas are 5.762 ps rising and 2.125 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 2.22 | 0.13 | 7.22 | 0.943 | 3.86 | 2.06 | 30.4% | 1.4% | 0.1% | 1.8% | 0.8% | 0.0% | 0.0% | 0.1% |
| XN1 | sg13_lv_nmos | 5.92 | 0.13 | 4.42 | 0.577 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.4% | 23.4% | 5.0% | 0.1% | 1.1% |
| XP1 | sg13_lv_pmos | 8.96 | 0.13 | 2.03 | 0.311 | 3.89 | 2.01 | 2.0% | 0.5% | 0.0% | 63.4% | 0.0% | 0.0% | 0.0% | 4.9% |
| XP0 | sg13_lv_pmos | 3.36 | 0.13 | 3.32 | 0.507 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 19.4% | 1.4% | 0.1% | 43.7% |

### sg13g2_mux2_2, A0.A1=0.S=0

At 0.3294 ns and 0.1296 pF, cell_rise is 390.14 ± 8.241 ps and cell_fall 412.80 ± 6.116 ps. The transition sigmas are 6.109 ps rising and 4.055 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.5% | 0.4% | 0.2% | 4.1% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 4.7% | 1.0% | 0.1% | 34.1% | 0.0% | 0.0% | 0.0% | 1.7% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.1% | 0.1% | 0.0% | 0.0% | 0.1% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 24.4% | 1.7% | 0.3% | 16.2% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.6% | 0.3% | 0.1% | 0.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.2% | 42.5% | 6.9% | 0.3% | 0.1% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 55.0% | 2.4% | 0.3% | 1.0% | 0.6% | 0.0% | 0.0% | 0.0% |

### sg13g2_mux2_2, A0.A1=1.S=0

At 0.3294 ns and 0.1296 pF, cell_rise is 387.46 ± 8.220 ps and cell_fall 408.28 ± 5.956 ps. The transition sigmas are 6.070 ps rising and 4.189 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.6% | 0.4% | 0.2% | 4.2% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 5.0% | 1.0% | 0.1% | 34.4% | 0.0% | 0.0% | 0.0% | 1.8% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.1% | 0.0% | 0.0% | 0.0% | 25.8% | 1.7% | 0.3% | 17.2% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.6% | 0.3% | 0.1% | 0.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.2% | 39.3% | 7.0% | 0.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.2% | 0.0% | 0.0% | 0.0% | 0.3% | 0.0% | 0.0% | 0.1% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 54.3% | 2.3% | 0.3% | 1.0% | 0.5% | 0.0% | 0.0% | 0.0% |

### sg13g2_mux2_2, A1.A0=0.S=1

At 0.3294 ns and 0.1296 pF, cell_rise is 390.00 ± 8.241 ps and cell_fall 412.81 ± 6.116 ps. The transition sigmas are 6.110 ps rising and 4.055 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 4.7% | 1.0% | 0.1% | 34.1% | 0.0% | 0.0% | 0.0% | 1.7% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 24.4% | 1.7% | 0.3% | 16.2% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.5% | 0.4% | 0.2% | 4.1% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.1% | 0.1% | 0.0% | 0.0% | 0.1% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.6% | 0.3% | 0.1% | 0.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.2% | 42.5% | 6.9% | 0.3% | 0.1% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 55.0% | 2.4% | 0.3% | 1.0% | 0.6% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_mux2_2, A1.A0=1.S=1

At 0.3294 ns and 0.1296 pF, cell_rise is 387.46 ± 8.221 ps and cell_fall 408.37 ± 5.956 ps. The transition sigmas are 6.070 ps rising and 4.189 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 5.0% | 1.0% | 0.1% | 34.4% | 0.0% | 0.0% | 0.0% | 1.8% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.1% | 0.0% | 0.0% | 0.0% | 25.8% | 1.7% | 0.3% | 17.2% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.6% | 0.4% | 0.2% | 4.2% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.6% | 0.3% | 0.1% | 0.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.2% | 39.3% | 7.0% | 0.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 54.3% | 2.3% | 0.3% | 1.0% | 0.5% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.2% | 0.0% | 0.0% | 0.0% | 0.3% | 0.0% | 0.0% | 0.1% |

### sg13g2_mux2_2, S.A0=0.A1=1

At 0.3294 ns and 0.1296 pF, cell_rise is 387.87 ± 8.505 ps and cell_fall 401.01 ± 6.064 ps. The transition sigmas are 6.108 ps rising and 4.184 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 28.0% | 2.4% | 0.6% | 18.5% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 4.4% | 0.9% | 0.1% | 31.4% | 0.0% | 0.0% | 0.0% | 1.4% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 1.0% | 0.2% | 0.0% | 2.9% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 57.6% | 3.0% | 0.4% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.1% | 37.4% | 6.8% | 0.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.8% | 0.1% | 0.0% | 0.0% | 0.2% | 0.0% | 0.0% | 0.1% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_mux2_2, S.A0=1.A1=0

At 0.3294 ns and 0.1296 pF, cell_rise is 397.31 ± 6.629 ps and cell_fall 411.06 ± 8.183 ps. The transition sigmas are 6.132 ps rising and 4.228 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP5 | sg13_lv_pmos | 2.24 | 0.13 | 4.07 | 0.621 | 3.89 | 2.01 | 6.8% | 1.5% | 0.2% | 49.9% | 0.0% | 0.0% | 0.0% | 0.5% |
| XP4 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 1.1% | 0.2% | 0.0% | 2.9% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 18.5% | 1.0% | 0.2% | 7.3% | 0.2% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.4% | 1.4% | 0.4% | 0.1% | 5.3% |
| XP2 | sg13_lv_pmos | 1 | 0.13 | 6.09 | 0.93 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 7.8% | 1.2% | 0.1% | 0.1% | 0.0% | 0.0% | 0.0% | 0.1% |
| XN5 | sg13_lv_nmos | 1.48 | 0.13 | 8.84 | 1.15 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.1% | 19.1% | 3.7% | 0.2% | 0.1% |
| XN0 | sg13_lv_nmos | 0.55 | 0.13 | 14.5 | 1.89 | 3.86 | 2.06 | 1.5% | 0.0% | 0.0% | 0.1% | 60.6% | 2.3% | 0.3% | 1.2% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 2.7% | 0.5% | 0.0% | 0.0% | 0.1% | 0.0% | 0.0% | 0.0% |

## Run

| Group of runs | Decks | Copies | Simulated | From the cache | ngspice time (s) |
|---|---|---|---|---|---|
| functions | 5 | 0 | 0 | 5 | 0 |
| probes, batch 1 | 39 | 2210 | 0 | 39 | 0 |
| sensitivity, batch 1 | 390 | 72930 | 0 | 390 | 0 |
| sensitivity, batch 2 | 102 | 15429 | 0 | 102 | 0 |
| sensitivity, batch 3 | 174 | 23607 | 0 | 174 | 0 |
| sensitivity, batch 4 | 35 | 4190 | 0 | 35 | 0 |
| sensitivity, batch 5 | 135 | 19041 | 0 | 135 | 0 |
| sensitivity, batch 6 | 3 | 152 | 0 | 3 | 0 |
| sensitivity, batch 7 | 26 | 2850 | 0 | 26 | 0 |
| nominal, batch 1 | 390 | 2210 | 0 | 390 | 0 |
| nominal, batch 2 | 253 | 1451 | 0 | 253 | 0 |
| nominal, batch 3 | 560 | 3281 | 0 | 560 | 0 |
| nominal, batch 4 | 275 | 1601 | 0 | 275 | 0 |
| nominal, batch 5 | 982 | 5819 | 0 | 982 | 0 |
| nominal, batch 6 | 204 | 1127 | 0 | 204 | 0 |
| nominal, batch 7 | 1081 | 6427 | 0 | 1081 | 0 |
| nominal, batch 8 | 59 | 296 | 0 | 59 | 0 |
| nominal, batch 9 | 480 | 2817 | 0 | 480 | 0 |
| nominal, batch 10 | 30 | 138 | 0 | 30 | 0 |
| nominal, batch 11 | 78 | 426 | 0 | 78 | 0 |
| second simulations, sg13g2_inv_1 | 9 | 0 | 0 | 9 | 0 |
| second simulations, sg13g2_nand2_1 | 13 | 0 | 0 | 13 | 0 |
| second simulations, sg13g2_nor3_1 | 17 | 0 | 0 | 17 | 0 |
| second simulations, sg13g2_buf_8 | 9 | 0 | 0 | 9 | 0 |
| second simulations, sg13g2_mux2_2 | 29 | 0 | 0 | 29 | 0 |

The step took 351 s of wall time and 0 s of ngspice time summed over workers.
