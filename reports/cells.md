# Cell arcs and sigma

This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 --out build/cells --report reports/cells.md` at commit b492f4fed509, with 6 workers on 6 cores.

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

## Arc states

| Cell | State | Pin | when | Sense |
|---|---|---|---|---|
| sg13g2_inv_1 | A | A | (none) | negative_unate |
| sg13g2_nand2_1 | A.B=1 | A | B | negative_unate |
| sg13g2_nand2_1 | B.A=1 | B | A | negative_unate |
| sg13g2_nor3_1 | A.B=0.C=0 | A | !B&!C | negative_unate |
| sg13g2_nor3_1 | B.A=0.C=0 | B | !A&!C | negative_unate |
| sg13g2_nor3_1 | C.A=0.B=0 | C | !A&!B | negative_unate |

## Second simulations

Each figure is the worst relative difference over cell_rise, cell_fall, rise_transition and fall_transition at the cell's middle point. The allowance of each is 1%.

| Cell | State | Slew (ns) | Load (pF) | One-sided against central sigma | Gate source against delvto sigma | Many copies against one copy at 1 ps | delvto in the same sense | Met |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.29% (fall_transition) | -0.30% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | -0.28% (fall_transition) | -0.30% (cell_rise) | +0.02% (rise_transition) | yes | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | -0.30% (fall_transition) | -0.34% (cell_rise) | +0.02% (fall_transition) | yes | yes |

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

## Run

| Group of runs | Decks | Copies | Simulated | From the cache | ngspice time (s) |
|---|---|---|---|---|---|
| functions | 3 | 0 | 3 | 0 | 1 |
| probes, batch 1 | 18 | 1020 | 18 | 0 | 55 |
| sensitivity, batch 1 | 180 | 20060 | 180 | 0 | 1013 |
| sensitivity, batch 2 | 59 | 6414 | 59 | 0 | 350 |
| sensitivity, batch 3 | 134 | 14985 | 134 | 0 | 665 |
| sensitivity, batch 4 | 27 | 2684 | 27 | 0 | 156 |
| sensitivity, batch 5 | 105 | 11551 | 105 | 0 | 552 |
| sensitivity, batch 6 | 3 | 152 | 3 | 0 | 10 |
| sensitivity, batch 7 | 26 | 2850 | 26 | 0 | 165 |
| nominal, batch 1 | 180 | 1020 | 180 | 0 | 92 |
| nominal, batch 2 | 118 | 695 | 118 | 0 | 61 |
| nominal, batch 3 | 263 | 1532 | 263 | 0 | 137 |
| nominal, batch 4 | 164 | 961 | 164 | 0 | 70 |
| nominal, batch 5 | 641 | 3802 | 641 | 0 | 278 |
| nominal, batch 6 | 131 | 745 | 131 | 0 | 62 |
| nominal, batch 7 | 758 | 4528 | 758 | 0 | 368 |
| nominal, batch 8 | 23 | 104 | 23 | 0 | 11 |
| nominal, batch 9 | 276 | 1629 | 276 | 0 | 196 |
| second simulations, sg13g2_inv_1 | 9 | 0 | 9 | 0 | 7 |
| second simulations, sg13g2_nand2_1 | 13 | 0 | 13 | 0 | 24 |
| second simulations, sg13g2_nor3_1 | 17 | 0 | 17 | 0 | 60 |

The step took 938 s of wall time and 4334 s of ngspice time summed over workers.
