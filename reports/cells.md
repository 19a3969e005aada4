# Cell arcs and sigma

This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8 sg13g2_mux2_2 sg13g2_xnor2_1 sg13g2_a221oi_1 --out build/cells --report reports/cells.md` at commit 5dafa4fc23ba, with 2 workers on 2 cores.

## Method

Each arc state is one input pin with one assignment of the side inputs under which the output follows that pin. Every measured edge starts from the DC operating point of the cell, with the input held at its starting level, so that each edge is taken from a settled cell. A sensitivity netlist serves one state and input edge. It holds a nominal copy of the cell and one copy for each kept transistor and parameter: a 1.25 mV source in series with the gate for the threshold, and alters of `factuo` by 0.25%, `w` by 0.25% of W and `l` by 0.5 nm on the PSP instance. It runs up to 6 slews and loads, each from its own DC operating point. Delays are taken between the 50 % points and transitions between the 20 % and 80 % points. The sigma of each quantity is the root of Σ_i Σ_p (∂X/∂p_i)² σ_p²(W_i, L_i), with the per-device constants of the mismatch step at each transistor's total W and L.

Each input edge starts after 10 maximum steps, and the window ends 1.25 times the delay plus output slew after the input's 50 % point. The delay and slew come from a nominal probe on the kit's index and from the nominal copies of earlier runs elsewhere. The maximum step is the 20–80 % time of the output over 25. Crossings are read on a cubic through the four nearest time points.

The sensitivities of each state and input edge are run on their own index and read between its points by the monotone cubic in the logarithm of slew and load. At the geometric centre of every interval pair the sigma from the interpolated derivatives is compared with the sigma of a direct run, and it must stay within 2% of it or 0.1 ps. The delay and transition tables of each output edge come from one-copy runs on that edge's Liberty index, and its sigma tables from the interpolated sensitivities. At the centre of every interval pair of a Liberty index, bilinear interpolation must meet a one-copy run within 5% or 2 ps, and the sigma from the sensitivities within 1% or 0.05 ps, for every state and every default arc. Where a centre misses, the midpoints of its four sides decide which axis gains the midpoint of its interval, or both where no side misses, and the centres of the new index are checked again. A sensitivity index is refined at most 6 times to at most 20 points on an axis, and a Liberty index at most 6 times to at most 48 points.

## Netlist copies

Every deck of a cell includes its netlist copy, which the step writes from the cell's subcircuit in /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice where the copy is missing or older than that file. A newer copy is used as it stands. Below its title comment, each copy is held line by line against the cell's subcircuit text in the kit file, trailing blanks aside.

| Cell | Copy | Equals the kit's text | First difference |
|---|---|---|---|
| sg13g2_inv_1 | build/netlists/sg13g2_inv_1.spice | yes |  |
| sg13g2_nand2_1 | build/netlists/sg13g2_nand2_1.spice | yes |  |
| sg13g2_nor3_1 | build/netlists/sg13g2_nor3_1.spice | yes |  |
| sg13g2_buf_8 | build/netlists/sg13g2_buf_8.spice | yes |  |
| sg13g2_mux2_2 | build/netlists/sg13g2_mux2_2.spice | yes |  |
| sg13g2_xnor2_1 | build/netlists/sg13g2_xnor2_1.spice | yes |  |
| sg13g2_a221oi_1 | build/netlists/sg13g2_a221oi_1.spice | yes |  |

## Cells

| Cell | Function | States built | Sensitivity indexes, rising and falling input | Liberty indexes, rising and falling output | Worst sensitivity centre over allowance | Worst Liberty centre over allowance | Interpolation met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | `!A` | 1 of 1 | A 10 × 13 and 11 × 11 | 19 × 22 and 26 × 27 | 0.93 | 0.95 | yes |
| sg13g2_nand2_1 | `!A|!B` | 2 of 2 | A.B=1 11 × 12 and 9 × 10; B.A=1 11 × 12 and 10 × 10 | 20 × 21 and 24 × 26 | 0.97 | 0.90 | yes |
| sg13g2_nor3_1 | `(!A&!B&!C)` | 3 of 3 | A.B=0.C=0 10 × 11 and 8 × 10; B.A=0.C=0 11 × 11 and 10 × 10; C.A=0.B=0 11 × 11 and 9 × 13 | 19 × 23 and 24 × 26 | 0.99 | 0.98 | yes |
| sg13g2_buf_8 | `A` | 1 of 1 | A 7 × 9 and 8 × 8 | 9 × 12 and 9 × 12 | 0.65 | 0.96 | yes |
| sg13g2_mux2_2 | `(A0&!S)|(A1&S)` | 6 of 6 | A0.A1=0.S=0 7 × 9 and 7 × 9; A0.A1=1.S=0 7 × 10 and 7 × 8; A1.A0=0.S=1 7 × 9 and 7 × 9; A1.A0=1.S=1 7 × 10 and 7 × 8; S.A0=0.A1=1 7 × 9 and 7 × 8; S.A0=1.A1=0 7 × 8 and 7 × 8 | 17 × 22 and 14 × 23 | 0.99 | 0.84 | yes |
| sg13g2_xnor2_1 | `(!A&!B)|(A&B)` | 4 of 4 | A.B=0 9 × 11 and 8 × 9; A.B=1 7 × 8 and 7 × 10; B.A=0 9 × 12 and 9 × 10; B.A=1 7 × 8 and 7 × 10 | 34 × 40 and 42 × 43 | 0.85 | 0.98 | yes |
| sg13g2_a221oi_1 | `(!A1&!B1&!C1)|(!A1&!B2&!C1)|(!A2&!B1&!C1)|(!A2&!B2&!C1)` | 21 of 21 | A1.A2=1.B1=0.B2=0.C1=0 11 × 11 and 8 × 10; A1.A2=1.B1=0.B2=1.C1=0 12 × 11 and 8 × 10; A1.A2=1.B1=1.B2=0.C1=0 11 × 11 and 7 × 9; A2.A1=1.B1=0.B2=0.C1=0 9 × 10 and 8 × 10; A2.A1=1.B1=0.B2=1.C1=0 10 × 10 and 7 × 9; A2.A1=1.B1=1.B2=0.C1=0 9 × 10 and 7 × 9; B1.A1=0.A2=0.B2=1.C1=0 12 × 12 and 8 × 10; B1.A1=0.A2=1.B2=1.C1=0 12 × 12 and 8 × 11; B1.A1=1.A2=0.B2=1.C1=0 12 × 14 and 7 × 10; B2.A1=0.A2=0.B1=1.C1=0 9 × 10 and 8 × 10; B2.A1=0.A2=1.B1=1.C1=0 9 × 11 and 9 × 10; B2.A1=1.A2=0.B1=1.C1=0 9 × 11 and 7 × 9; C1.A1=0.A2=0.B1=0.B2=0 10 × 11 and 9 × 12; C1.A1=0.A2=0.B1=0.B2=1 10 × 10 and 8 × 10; C1.A1=0.A2=0.B1=1.B2=0 11 × 10 and 8 × 10; C1.A1=0.A2=1.B1=0.B2=0 10 × 10 and 8 × 10; C1.A1=0.A2=1.B1=0.B2=1 10 × 10 and 8 × 12; C1.A1=0.A2=1.B1=1.B2=0 11 × 10 and 10 × 11; C1.A1=1.A2=0.B1=0.B2=0 11 × 10 and 9 × 10; C1.A1=1.A2=0.B1=0.B2=1 11 × 10 and 10 × 11; C1.A1=1.A2=0.B1=1.B2=0 10 × 10 and 9 × 10 | 22 × 28 and 25 × 29 | 0.99 | 0.94 | yes |

Errors at centres are given as the largest ratio of error to allowance, which is above 1 where interpolation misses. The worst centre of each index after its last check is given below, the error being interpolation less the direct value. For the sensitivities it is the error of the sigma that the interpolated derivatives give, and the last column gives the sigma of the difference between interpolated and direct derivatives, which bounds it.

| Cell | Index | Over allowance | Slew (ns) | Load (pF) | Quantity | Error (ps) | Error (%) | Difference of the derivatives (ps) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | sensitivities, A, input rise | 0.93 | 0.239407 | 0.0442784 | fall_transition | -0.093 | -2.72% | 0.100 |
| sg13g2_inv_1 | sensitivities, A, input fall | 0.65 | 0.459434 | 0.204519 | cell_rise | +0.220 | +1.31% | 0.221 |
| sg13g2_inv_1 | Liberty rise tables, A | 0.82 | 1.72965 | 0.0206 | sigma_rise_transition | -0.041 | -0.90% | |
| sg13g2_inv_1 | Liberty fall tables, A | 0.95 | 0.874125 | 0.008 | sigma_fall_transition | -0.047 | -1.72% | |
| sg13g2_nand2_1 | sensitivities, A.B=1, input rise | 0.97 | 1.06594 | 0.0836564 | fall_transition | +0.173 | +1.94% | 0.185 |
| sg13g2_nand2_1 | sensitivities, A.B=1, input fall | 0.82 | 0.239407 | 0.0502713 | rise_transition | +0.082 | +1.88% | 0.083 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input rise | 0.94 | 0.899628 | 0.0502713 | fall_transition | +0.099 | +1.88% | 0.143 |
| sg13g2_nand2_1 | sensitivities, B.A=1, input fall | 0.87 | 0.239407 | 0.0502713 | rise_transition | +0.087 | +1.95% | 0.088 |
| sg13g2_nand2_1 | Liberty rise tables, B.A=1 | 0.89 | 0.0381 | 0.04545 | sigma_rise_transition | -0.044 | -0.90% | |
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
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input rise | 0.47 | 0.0423882 | 0.00261554 | cell_rise | +0.047 | +2.27% | 0.057 |
| sg13g2_mux2_2 | sensitivities, A0.A1=0.S=0, input fall | 0.62 | 0.239407 | 0.00261554 | fall_transition | -0.062 | -11.42% | 0.110 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 0.73 | 0.899628 | 0.0110638 | rise_transition | -0.073 | -6.36% | 0.098 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 0.61 | 0.459434 | 0.017893 | fall_transition | +0.061 | +10.54% | 0.094 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input rise | 0.48 | 0.0423882 | 0.00261554 | cell_rise | +0.048 | +2.31% | 0.057 |
| sg13g2_mux2_2 | sensitivities, A1.A0=0.S=1, input fall | 0.64 | 0.239407 | 0.00261554 | fall_transition | -0.064 | -11.61% | 0.111 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input rise | 0.72 | 0.899628 | 0.0110638 | rise_transition | -0.072 | -6.35% | 0.098 |
| sg13g2_mux2_2 | sensitivities, A1.A0=1.S=1, input fall | 0.60 | 0.459434 | 0.017893 | fall_transition | +0.060 | +10.39% | 0.094 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 0.41 | 1.77956 | 0.0289377 | cell_rise | +0.217 | +0.82% | 0.218 |
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input fall | 0.59 | 0.899628 | 0.017893 | fall_transition | +0.059 | +9.17% | 0.105 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input rise | 0.48 | 1.77956 | 0.017893 | fall_transition | +0.048 | +6.56% | 0.062 |
| sg13g2_mux2_2 | sensitivities, S.A0=1.A1=0, input fall | 0.99 | 1.77956 | 0.017893 | rise_transition | +0.099 | +11.11% | 0.105 |
| sg13g2_mux2_2 | Liberty rise tables, A0.A1=1.S=0 | 0.84 | 1.72965 | 0.001716 | sigma_rise_transition | +0.042 | +3.38% | |
| sg13g2_mux2_2 | Liberty fall tables, default.A1 | 0.77 | 1.10745 | 0.041075 | sigma_fall_transition | +0.039 | +3.57% | |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input rise | 0.70 | 1.49919 | 0.0157785 | fall_transition | -0.070 | -1.70% | 0.079 |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input fall | 0.32 | 1.49919 | 0.232379 | rise_transition | +0.197 | +0.64% | 0.203 |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input rise | 0.85 | 0.459434 | 0.0106393 | rise_transition | +0.085 | +7.61% | 0.088 |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input fall | 0.45 | 1.77956 | 0.0157785 | cell_fall | +0.146 | +0.89% | 0.166 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input rise | 0.76 | 2.11236 | 0.0157785 | fall_transition | -0.078 | -1.51% | 0.087 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input fall | 0.82 | 0.899628 | 0.0502713 | rise_transition | +0.103 | +1.64% | 0.129 |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input rise | 0.78 | 0.459434 | 0.0106393 | rise_transition | +0.078 | +7.28% | 0.081 |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input fall | 0.45 | 1.77956 | 0.00717398 | cell_fall | +0.144 | +0.89% | 0.155 |
| sg13g2_xnor2_1 | Liberty rise tables, default.B | 0.98 | 0.04785 | 0.015 | sigma_cell_rise | +0.049 | +1.92% | |
| sg13g2_xnor2_1 | Liberty fall tables, default.A | 0.95 | 2.15741 | 0.053513 | sigma_fall_transition | +0.068 | +0.95% | |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input rise | 0.94 | 0.129647 | 0.0265875 | cell_fall | +0.099 | +1.89% | 0.099 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input fall | 0.71 | 1.77956 | 0.0021994 | rise_transition | -0.071 | -3.45% | 0.253 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input rise | 0.99 | 0.542591 | 0.0836564 | fall_transition | +0.198 | +1.98% | 0.203 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input fall | 0.52 | 2.11236 | 0.0021994 | rise_transition | -0.052 | -2.25% | 0.101 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input rise | 0.74 | 0.129647 | 0.0265875 | cell_fall | +0.077 | +1.48% | 0.077 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input fall | 0.37 | 1.77956 | 0.0021994 | rise_transition | -0.037 | -1.82% | 0.241 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input rise | 0.77 | 2.11236 | 0.0157785 | fall_transition | -0.086 | -1.55% | 0.095 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input fall | 0.38 | 1.77956 | 0.0836564 | rise_transition | +0.087 | +0.76% | 0.163 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input rise | 0.86 | 1.37604 | 0.232379 | fall_transition | +0.479 | +1.72% | 0.511 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input fall | 0.32 | 0.239407 | 0.0157785 | rise_transition | +0.032 | +0.95% | 0.033 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input rise | 0.89 | 2.11236 | 0.0157785 | fall_transition | -0.101 | -1.78% | 0.110 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input fall | 0.35 | 1.77956 | 0.0021994 | cell_rise | +0.097 | +0.70% | 0.238 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input rise | 0.98 | 0.239407 | 0.0343244 | fall_transition | +0.098 | +2.28% | 0.101 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input fall | 0.89 | 1.77956 | 0.0157785 | rise_transition | -0.089 | -2.23% | 0.115 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input rise | 0.79 | 2.11236 | 0.139427 | fall_transition | +0.234 | +1.58% | 0.251 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input fall | 0.72 | 0.459434 | 0.0265875 | rise_transition | -0.072 | -1.54% | 0.075 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input rise | 0.89 | 0.389021 | 0.0442784 | fall_transition | -0.100 | -1.77% | 0.106 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input fall | 0.96 | 1.77956 | 0.0157785 | rise_transition | -0.096 | -2.14% | 0.153 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input rise | 0.71 | 2.11236 | 0.0021994 | fall_transition | -0.071 | -2.07% | 0.076 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input fall | 0.79 | 1.77956 | 0.0157785 | rise_transition | -0.079 | -1.86% | 0.100 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input rise | 0.48 | 2.11236 | 0.0021994 | fall_transition | -0.048 | -1.49% | 0.053 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input fall | 0.75 | 1.77956 | 0.0157785 | rise_transition | -0.075 | -1.63% | 0.118 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input rise | 0.82 | 0.899628 | 0.0502713 | fall_transition | +0.094 | +1.63% | 0.132 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input fall | 0.63 | 0.899628 | 0.0157785 | rise_transition | +0.063 | +1.91% | 0.073 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input rise | 0.74 | 1.06594 | 0.139427 | fall_transition | +0.148 | +1.47% | 0.151 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input fall | 0.92 | 0.459434 | 0.0570752 | rise_transition | +0.112 | +1.83% | 0.115 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input rise | 0.88 | 2.11236 | 0.0157785 | fall_transition | +0.094 | +1.76% | 0.101 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input fall | 0.66 | 0.0423882 | 0.0129566 | rise_transition | -0.066 | -2.72% | 0.069 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input rise | 0.73 | 1.93883 | 0.0157785 | fall_transition | +0.081 | +1.46% | 0.090 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input fall | 0.63 | 0.0423882 | 0.00717398 | rise_transition | -0.063 | -3.65% | 0.068 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input rise | 0.88 | 2.11236 | 0.0157785 | fall_transition | +0.095 | +1.76% | 0.102 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input fall | 0.58 | 0.899628 | 0.0302093 | rise_transition | +0.058 | +1.34% | 0.063 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input rise | 0.75 | 0.459434 | 0.139427 | fall_transition | +0.161 | +1.50% | 0.162 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input fall | 0.75 | 0.459434 | 0.0343244 | rise_transition | +0.085 | +1.50% | 0.093 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input rise | 0.73 | 0.459434 | 0.139427 | fall_transition | +0.159 | +1.46% | 0.160 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input fall | 0.60 | 0.899628 | 0.0157785 | cell_rise | +0.103 | +1.20% | 0.138 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input rise | 0.73 | 0.459434 | 0.139427 | fall_transition | +0.158 | +1.45% | 0.159 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input fall | 0.67 | 0.0423882 | 0.0021994 | rise_transition | -0.067 | -6.83% | 0.077 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input rise | 0.73 | 0.459434 | 0.139427 | fall_transition | +0.159 | +1.46% | 0.160 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input fall | 0.60 | 0.899628 | 0.0157785 | cell_rise | +0.103 | +1.20% | 0.138 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input rise | 0.80 | 0.129647 | 0.0302093 | fall_transition | +0.080 | +2.95% | 0.081 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input fall | 0.70 | 0.0423882 | 0.00717398 | rise_transition | -0.070 | -3.01% | 0.077 |
| sg13g2_a221oi_1 | Liberty rise tables, C1.A1=1.A2=0.B1=0.B2=0 | 0.80 | 0.1353 | 0.0108 | sigma_rise_transition | +0.040 | +1.98% | |
| sg13g2_a221oi_1 | Liberty fall tables, C1.A1=1.A2=0.B1=0.B2=0 | 0.94 | 0.718575 | 0.042225 | sigma_fall_transition | +0.047 | +1.39% | |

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
| sg13g2_nand2_1 | Liberty, rise tables | 4 | 20 × 21 | 380 | 0 | 0.89 | none | none |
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
| sg13g2_nor3_1 | sensitivities, C.A=0.B=0, input rise | 0 | 7 × 7 | 36 | 11 | 6.62 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.139427 |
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
| sg13g2_nor3_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 24 | 15.01 | 0.0576, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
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
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input rise | 2 | 7 × 10 | 54 | 0 | 0.73 | none | none |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 0 | 7 × 7 | 36 | 4 | 1.47 | none | 0.00684105 |
| sg13g2_mux2_2 | sensitivities, A0.A1=1.S=0, input fall | 1 | 7 × 8 | 42 | 0 | 0.61 | none | none |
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
| sg13g2_mux2_2 | sensitivities, S.A0=0.A1=1, input rise | 0 | 7 × 7 | 36 | 4 | 2.27 | none | 0.00684105 |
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
| sg13g2_mux2_2 | Liberty, rise tables | 4 | 17 × 21 | 320 | 8 | 1.93 | none | 0.002432 |
| sg13g2_mux2_2 | Liberty, rise tables | 5 | 17 × 22 | 336 | 0 | 0.84 | none | none |
| sg13g2_mux2_2 | Liberty, fall tables | 0 | 7 × 7 | 36 | 16 | 6.05 | 0.1353, 0.9519, 1.8852 | 0.0239, 0.0624, 0.1038, 0.1728, 0.288, 0.48 |
| sg13g2_mux2_2 | Liberty, fall tables | 1 | 10 × 13 | 108 | 17 | 4.43 | 1.5741, 2.1963 | 0.01245, 0.03535, 0.0546, 0.0702, 0.0909 |
| sg13g2_mux2_2 | Liberty, fall tables | 2 | 12 × 18 | 187 | 17 | 3.02 | 0.4851, 0.79635 | 0.006725, 0.018175, 0.029625 |
| sg13g2_mux2_2 | Liberty, fall tables | 3 | 14 × 21 | 260 | 8 | 2.24 | none | 0.003863 |
| sg13g2_mux2_2 | Liberty, fall tables | 4 | 14 × 22 | 273 | 8 | 1.44 | none | 0.002432 |
| sg13g2_mux2_2 | Liberty, fall tables | 5 | 14 × 23 | 286 | 0 | 0.77 | none | none |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input rise | 0 | 7 × 7 | 36 | 7 | 5.74 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input rise | 1 | 9 × 9 | 64 | 4 | 1.31 | none | 0.0021994, 0.0106393 |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input rise | 2 | 9 × 11 | 80 | 0 | 0.70 | none | none |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input fall | 0 | 7 × 7 | 36 | 5 | 2.90 | 1.77956 | 0.00483735 |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input fall | 1 | 8 × 8 | 49 | 2 | 1.30 | none | 0.0106393 |
| sg13g2_xnor2_1 | sensitivities, A.B=0, input fall | 2 | 8 × 9 | 56 | 0 | 0.32 | none | none |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input rise | 0 | 7 × 7 | 36 | 5 | 2.44 | none | 0.00483735 |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input rise | 1 | 7 × 8 | 42 | 0 | 0.85 | none | none |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input fall | 0 | 7 × 7 | 36 | 7 | 3.35 | none | 0.00483735, 0.0302093 |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input fall | 1 | 7 × 9 | 48 | 2 | 1.49 | none | 0.0106393 |
| sg13g2_xnor2_1 | sensitivities, A.B=1, input fall | 2 | 7 × 10 | 54 | 0 | 0.45 | none | none |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input rise | 0 | 7 × 7 | 36 | 6 | 7.34 | 0.0423882 | 0.00483735, 0.0302093 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input rise | 1 | 8 × 9 | 56 | 5 | 1.14 | 1.77956 | 0.0021994, 0.0106393, 0.0265875 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input rise | 2 | 9 × 12 | 88 | 0 | 0.76 | none | none |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input fall | 0 | 7 × 7 | 36 | 7 | 4.07 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input fall | 1 | 9 × 9 | 64 | 4 | 1.67 | none | 0.0106393 |
| sg13g2_xnor2_1 | sensitivities, B.A=0, input fall | 2 | 9 × 10 | 72 | 0 | 0.82 | none | none |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input rise | 0 | 7 × 7 | 36 | 4 | 2.29 | none | 0.00483735 |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input rise | 1 | 7 × 8 | 42 | 0 | 0.78 | none | none |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input fall | 0 | 7 × 7 | 36 | 7 | 3.43 | none | 0.00483735, 0.0302093 |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input fall | 1 | 7 × 9 | 48 | 2 | 1.64 | none | 0.0106393 |
| sg13g2_xnor2_1 | sensitivities, B.A=1, input fall | 2 | 7 × 10 | 54 | 0 | 0.45 | none | none |
| sg13g2_xnor2_1 | Liberty, rise tables | 0 | 7 × 7 | 36 | 25 | 11.60 | 0.0576, 0.1353, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
| sg13g2_xnor2_1 | Liberty, rise tables | 1 | 13 × 13 | 144 | 44 | 3.95 | 0.0381, 0.11595, 0.15465, 0.21285, 0.29055, 0.40725, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.0351, 0.04545, 0.05835, 0.0756, 0.0972, 0.126, 0.162, 0.21 |
| sg13g2_xnor2_1 | Liberty, rise tables | 2 | 24 × 24 | 529 | 30 | 1.65 | 0.144975, 0.164325, 0.193425, 0.232275, 0.271125, 0.368325, 0.718575, 1.41855 | 0.0038, 0.0094, 0.0206, 0.02535, 0.02925, 0.03315, 0.042225, 0.048675, 0.055125, 0.0702, 0.0918, 0.135, 0.195, 0.27 |
| sg13g2_xnor2_1 | Liberty, rise tables | 3 | 32 × 38 | 1147 | 2 | 1.20 | 0.02835, 0.679688 | 0.008, 0.117 |
| sg13g2_xnor2_1 | Liberty, rise tables | 4 | 34 × 40 | 1287 | 0 | 0.98 | none | none |
| sg13g2_xnor2_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 20 | 12.20 | 0.0576, 0.1353, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144 |
| sg13g2_xnor2_1 | Liberty, fall tables | 1 | 13 × 12 | 132 | 29 | 7.53 | 0.0381, 0.0771, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.04545, 0.05835, 0.0756, 0.126 |
| sg13g2_xnor2_1 | Liberty, fall tables | 2 | 20 × 19 | 342 | 34 | 3.57 | 0.40725, 0.874125, 1.02967, 1.18522, 1.41855, 1.72965, 2.04075, 2.35185 | 0.0038, 0.0094, 0.015, 0.0206, 0.02535, 0.02925, 0.0351, 0.055125, 0.061575, 0.0702 |
| sg13g2_xnor2_1 | Liberty, fall tables | 3 | 28 × 29 | 756 | 18 | 2.31 | 0.524025, 0.601875, 0.718575, 0.835238, 1.34078, 1.49632, 1.65187, 2.27407 | 0.0024, 0.008, 0.0108, 0.0136, 0.0164, 0.0192, 0.03315, 0.03705, 0.042225, 0.048675 |
| sg13g2_xnor2_1 | Liberty, fall tables | 4 | 36 × 39 | 1330 | 5 | 1.58 | 0.29055, 0.679688, 1.80743, 1.96297, 2.11852 | 0.0017, 0.0129, 0.050287 |
| sg13g2_xnor2_1 | Liberty, fall tables | 5 | 41 × 42 | 1640 | 1 | 1.17 | 1.84631 | 0.043838 |
| sg13g2_xnor2_1 | Liberty, fall tables | 6 | 42 × 43 | 1722 | 0 | 0.95 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input rise | 0 | 7 × 7 | 36 | 8 | 2.64 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input rise | 1 | 10 × 9 | 72 | 5 | 1.32 | 0.239407 | 0.0106393, 0.0343244 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input rise | 2 | 11 × 11 | 100 | 0 | 0.94 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input fall | 0 | 7 × 7 | 36 | 5 | 3.02 | 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input fall | 1 | 8 × 9 | 56 | 2 | 1.12 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=0.C1=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.71 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input rise | 0 | 7 × 7 | 36 | 8 | 2.66 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input rise | 1 | 10 × 9 | 72 | 5 | 1.38 | 0.239407, 0.459434 | 0.0106393, 0.0343244 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input rise | 2 | 12 × 11 | 110 | 0 | 0.99 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input fall | 0 | 7 × 7 | 36 | 8 | 3.82 | none | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input fall | 1 | 7 × 9 | 48 | 5 | 1.34 | 1.77956 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=0.B2=1.C1=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.52 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input rise | 0 | 7 × 7 | 36 | 8 | 2.60 | 0.0423882, 0.899628, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input rise | 1 | 10 × 9 | 72 | 3 | 1.39 | 0.239407 | 0.0106393, 0.0343244 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input rise | 2 | 11 × 11 | 100 | 0 | 0.74 | none | none |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 3.63 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input fall | 1 | 7 × 8 | 42 | 3 | 1.24 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A1.A2=1.B1=1.B2=0.C1=0, input fall | 2 | 7 × 9 | 48 | 0 | 0.37 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 2.51 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input rise | 1 | 9 × 9 | 64 | 2 | 1.25 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input rise | 2 | 9 × 10 | 72 | 0 | 0.77 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input fall | 0 | 7 × 7 | 36 | 7 | 3.08 | 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input fall | 1 | 8 × 9 | 56 | 2 | 1.14 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=0.C1=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.38 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 2.52 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input rise | 1 | 9 × 9 | 64 | 3 | 1.49 | 1.49919 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input rise | 2 | 10 × 10 | 81 | 0 | 0.86 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 3.60 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input fall | 1 | 7 × 8 | 42 | 3 | 1.25 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=0.B2=1.C1=0, input fall | 2 | 7 × 9 | 48 | 0 | 0.32 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 2.58 | 0.0423882 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input rise | 1 | 8 × 9 | 56 | 3 | 1.77 | 1.77956 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input rise | 2 | 9 × 10 | 72 | 0 | 0.89 | none | none |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 3.48 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input fall | 1 | 7 × 8 | 42 | 3 | 1.17 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, A2.A1=1.B1=1.B2=0.C1=0, input fall | 2 | 7 × 9 | 48 | 0 | 0.35 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input rise | 0 | 7 × 7 | 36 | 9 | 3.83 | 0.0423882, 0.129647, 1.77956 | 0.00483735, 0.0302093, 0.0836564 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input rise | 1 | 10 × 10 | 81 | 6 | 2.25 | 0.459434, 0.899628 | 0.0106393, 0.073627 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input rise | 2 | 12 × 12 | 121 | 0 | 0.98 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 4.31 | 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input fall | 1 | 8 × 9 | 56 | 4 | 1.31 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=0.B2=1.C1=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.89 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input rise | 0 | 7 × 7 | 36 | 8 | 4.20 | 0.0423882, 1.77956 | 0.00483735, 0.0302093, 0.0836564 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input rise | 1 | 9 × 10 | 72 | 7 | 1.70 | 0.239407, 0.459434, 0.899628 | 0.0106393, 0.073627 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input rise | 2 | 12 × 12 | 121 | 0 | 0.79 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input fall | 0 | 7 × 7 | 36 | 8 | 4.26 | none | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input fall | 1 | 7 × 9 | 48 | 3 | 1.39 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input fall | 2 | 7 × 10 | 54 | 1 | 1.09 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=0.A2=1.B2=1.C1=0, input fall | 3 | 8 × 11 | 70 | 0 | 0.72 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input rise | 0 | 7 × 7 | 36 | 8 | 2.85 | 0.0423882, 1.77956 | 0.00483735, 0.0302093, 0.0836564 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input rise | 1 | 9 × 10 | 72 | 7 | 1.63 | 0.239407, 0.459434, 0.899628 | 0.0106393, 0.0343244, 0.0502713, 0.073627 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input rise | 2 | 12 × 14 | 143 | 0 | 0.89 | none | none |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input fall | 0 | 7 × 7 | 36 | 8 | 3.90 | none | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input fall | 1 | 7 × 9 | 48 | 3 | 1.40 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B1.A1=1.A2=0.B2=1.C1=0, input fall | 2 | 7 × 10 | 54 | 0 | 0.96 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 5.32 | 0.0423882 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input rise | 1 | 8 × 9 | 56 | 3 | 1.73 | 1.77956 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input rise | 2 | 9 × 10 | 72 | 0 | 0.71 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 2.98 | 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input fall | 1 | 8 × 9 | 56 | 4 | 1.17 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=0.B1=1.C1=0, input fall | 2 | 8 × 10 | 63 | 0 | 0.79 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 5.20 | 0.0423882 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input rise | 1 | 8 × 9 | 56 | 3 | 1.57 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input rise | 2 | 8 × 10 | 63 | 1 | 1.50 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input rise | 3 | 9 × 11 | 80 | 0 | 0.48 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input fall | 0 | 7 × 7 | 36 | 8 | 3.86 | 0.239407, 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input fall | 1 | 9 × 9 | 64 | 5 | 1.52 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=0.A2=1.B1=1.C1=0, input fall | 2 | 9 × 10 | 72 | 0 | 0.75 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input rise | 0 | 7 × 7 | 36 | 6 | 3.14 | 0.0423882, 1.77956 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input rise | 1 | 9 × 9 | 64 | 4 | 1.34 | none | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input rise | 2 | 9 × 11 | 80 | 0 | 0.82 | none | none |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input fall | 0 | 7 × 7 | 36 | 6 | 3.71 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input fall | 1 | 7 × 8 | 42 | 2 | 1.25 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, B2.A1=1.A2=0.B1=1.C1=0, input fall | 2 | 7 × 9 | 48 | 0 | 0.63 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input rise | 0 | 7 × 7 | 36 | 9 | 9.21 | 0.0423882, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input rise | 1 | 9 × 8 | 56 | 5 | 2.00 | 0.899628 | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input rise | 2 | 10 × 10 | 81 | 1 | 1.26 | none | 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input rise | 3 | 10 × 11 | 90 | 0 | 0.74 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input fall | 0 | 7 × 7 | 36 | 7 | 6.80 | 0.899628, 1.77956 | 0.00483735, 0.0502713, 0.0836564 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input fall | 1 | 9 × 10 | 72 | 4 | 1.98 | none | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=0, input fall | 2 | 9 × 12 | 88 | 0 | 0.92 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input rise | 0 | 7 × 7 | 36 | 9 | 8.61 | 0.0423882, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input rise | 1 | 9 × 8 | 56 | 4 | 1.82 | 0.899628 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input rise | 2 | 10 × 9 | 72 | 1 | 1.25 | none | 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input rise | 3 | 10 × 10 | 81 | 0 | 0.88 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input fall | 0 | 7 × 7 | 36 | 5 | 7.30 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input fall | 1 | 7 × 8 | 42 | 5 | 1.55 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input fall | 2 | 7 × 9 | 48 | 1 | 1.65 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=0.B2=1, input fall | 3 | 8 × 10 | 63 | 0 | 0.66 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input rise | 0 | 7 × 7 | 36 | 8 | 7.52 | 0.0423882, 0.899628, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input rise | 1 | 10 × 8 | 63 | 4 | 1.40 | 2.11236 | 0.0106393, 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input rise | 2 | 11 × 10 | 90 | 0 | 0.73 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input fall | 0 | 7 × 7 | 36 | 6 | 5.60 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input fall | 1 | 7 × 8 | 42 | 4 | 1.61 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input fall | 2 | 7 × 9 | 48 | 1 | 1.43 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=0.B1=1.B2=0, input fall | 3 | 8 × 10 | 63 | 0 | 0.63 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input rise | 0 | 7 × 7 | 36 | 9 | 8.60 | 0.0423882, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input rise | 1 | 9 × 8 | 56 | 4 | 1.85 | 0.899628 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input rise | 2 | 10 × 9 | 72 | 1 | 1.25 | none | 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input rise | 3 | 10 × 10 | 81 | 0 | 0.88 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input fall | 0 | 7 × 7 | 36 | 5 | 7.28 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input fall | 1 | 7 × 8 | 42 | 5 | 1.49 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input fall | 2 | 7 × 9 | 48 | 1 | 1.66 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=0, input fall | 3 | 8 × 10 | 63 | 0 | 0.58 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input rise | 0 | 7 × 7 | 36 | 8 | 8.80 | 0.0423882, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input rise | 1 | 9 × 8 | 56 | 3 | 2.16 | 0.899628 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input rise | 2 | 10 × 9 | 72 | 1 | 1.24 | none | 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input rise | 3 | 10 × 10 | 81 | 0 | 0.75 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input fall | 0 | 7 × 7 | 36 | 8 | 7.54 | none | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input fall | 1 | 7 × 9 | 48 | 5 | 2.02 | none | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input fall | 2 | 7 × 11 | 60 | 1 | 1.68 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=0.B2=1, input fall | 3 | 8 × 12 | 77 | 0 | 0.75 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input rise | 0 | 7 × 7 | 36 | 8 | 7.76 | 0.0423882, 0.899628, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input rise | 1 | 10 × 8 | 63 | 4 | 1.36 | 2.11236 | 0.0106393, 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input rise | 2 | 11 × 10 | 90 | 0 | 0.73 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input fall | 0 | 7 × 7 | 36 | 8 | 5.72 | 0.239407, 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input fall | 1 | 9 × 9 | 64 | 7 | 2.08 | none | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input fall | 2 | 9 × 11 | 80 | 1 | 1.43 | 1.77956 | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=0.A2=1.B1=1.B2=0, input fall | 3 | 10 × 11 | 90 | 0 | 0.60 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input rise | 0 | 7 × 7 | 36 | 8 | 7.53 | 0.0423882, 0.899628, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input rise | 1 | 10 × 8 | 63 | 4 | 1.42 | 2.11236 | 0.0106393, 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input rise | 2 | 11 × 10 | 90 | 0 | 0.73 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input fall | 0 | 7 × 7 | 36 | 6 | 5.63 | none | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input fall | 1 | 7 × 8 | 42 | 4 | 1.57 | 0.129647 | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input fall | 2 | 8 × 9 | 56 | 1 | 1.47 | 1.77956 | 0.0157785 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=0, input fall | 3 | 9 × 10 | 72 | 0 | 0.67 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input rise | 0 | 7 × 7 | 36 | 8 | 7.76 | 0.0423882, 0.899628, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input rise | 1 | 10 × 8 | 63 | 4 | 1.36 | 2.11236 | 0.0106393, 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input rise | 2 | 11 × 10 | 90 | 0 | 0.73 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input fall | 0 | 7 × 7 | 36 | 8 | 5.72 | 0.239407, 0.459434 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input fall | 1 | 9 × 9 | 64 | 7 | 2.08 | none | 0.0021994, 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input fall | 2 | 9 × 11 | 80 | 1 | 1.43 | 1.77956 | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=0.B2=1, input fall | 3 | 10 × 11 | 90 | 0 | 0.60 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input rise | 0 | 7 × 7 | 36 | 9 | 5.76 | 0.0423882, 0.899628, 1.77956 | 0.00483735 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input rise | 1 | 10 × 8 | 63 | 5 | 1.93 | none | 0.0106393, 0.232379 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input rise | 2 | 10 × 10 | 81 | 0 | 0.80 | none | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input fall | 0 | 7 × 7 | 36 | 6 | 4.35 | 0.239407 | 0.00483735, 0.0302093 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input fall | 1 | 8 × 9 | 56 | 5 | 2.26 | none | 0.0106393 |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input fall | 2 | 8 × 10 | 63 | 1 | 1.29 | 1.77956 | none |
| sg13g2_a221oi_1 | sensitivities, C1.A1=1.A2=0.B1=1.B2=0, input fall | 3 | 9 × 10 | 72 | 0 | 0.70 | none | none |
| sg13g2_a221oi_1 | Liberty, rise tables | 0 | 7 × 7 | 36 | 19 | 20.41 | 0.0576, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144 |
| sg13g2_a221oi_1 | Liberty, rise tables | 1 | 11 × 12 | 110 | 31 | 8.22 | 0.2517, 0.40725, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.04545, 0.0756, 0.0972 |
| sg13g2_a221oi_1 | Liberty, rise tables | 2 | 17 × 17 | 256 | 26 | 3.41 | 0.718575, 1.41855, 1.72965 | 0.0038, 0.0094, 0.015, 0.0206, 0.0273, 0.0351, 0.042225, 0.05835 |
| sg13g2_a221oi_1 | Liberty, rise tables | 3 | 20 × 25 | 456 | 14 | 2.13 | 0.0381 | 0.0024, 0.0052 |
| sg13g2_a221oi_1 | Liberty, rise tables | 4 | 21 × 27 | 520 | 1 | 1.12 | 0.56295 | 0.0017 |
| sg13g2_a221oi_1 | Liberty, rise tables | 5 | 22 × 28 | 567 | 0 | 0.80 | none | none |
| sg13g2_a221oi_1 | Liberty, fall tables | 0 | 7 × 7 | 36 | 27 | 16.61 | 0.0576, 0.1353, 0.2517, 0.4851, 0.9519, 1.8852 | 0.0122, 0.0312, 0.0519, 0.0864, 0.144, 0.24 |
| sg13g2_a221oi_1 | Liberty, fall tables | 1 | 13 × 13 | 144 | 46 | 6.99 | 0.0381, 0.0771, 0.21285, 0.40725, 0.56295, 0.79635, 1.10745, 1.5741, 2.1963 | 0.0066, 0.0178, 0.0273, 0.0351, 0.04545, 0.05835, 0.0756, 0.126, 0.21 |
| sg13g2_a221oi_1 | Liberty, fall tables | 2 | 22 × 22 | 441 | 35 | 3.36 | 1.41855, 1.72965, 2.04075 | 0.0038, 0.0094, 0.015, 0.0206, 0.0702, 0.081 |
| sg13g2_a221oi_1 | Liberty, fall tables | 3 | 25 × 28 | 648 | 10 | 1.83 | none | 0.0024 |
| sg13g2_a221oi_1 | Liberty, fall tables | 4 | 25 × 29 | 672 | 0 | 0.94 | none | none |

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
| sg13g2_xnor2_1 | A.B=0 | A | !B | negative_unate |
| sg13g2_xnor2_1 | A.B=1 | A | B | positive_unate |
| sg13g2_xnor2_1 | B.A=0 | B | !A | negative_unate |
| sg13g2_xnor2_1 | B.A=1 | B | A | positive_unate |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | A1 | A2&!B1&!B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | A1 | A2&!B1&B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | A1 | A2&B1&!B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | A2 | A1&!B1&!B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | A2 | A1&!B1&B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | A2 | A1&B1&!B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | B1 | !A1&!A2&B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | B1 | !A1&A2&B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | B1 | A1&!A2&B2&!C1 | negative_unate |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | B2 | !A1&!A2&B1&!C1 | negative_unate |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | B2 | !A1&A2&B1&!C1 | negative_unate |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | B2 | A1&!A2&B1&!C1 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | C1 | !A1&!A2&!B1&!B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | C1 | !A1&!A2&!B1&B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | C1 | !A1&!A2&B1&!B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | C1 | !A1&A2&!B1&!B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | C1 | !A1&A2&!B1&B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | C1 | !A1&A2&B1&!B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | C1 | A1&!A2&!B1&!B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | C1 | A1&!A2&!B1&B2 | negative_unate |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | C1 | A1&!A2&B1&!B2 | negative_unate |

## Second simulations

Each figure is the worst relative difference over cell_rise, cell_fall, rise_transition and fall_transition at the cell's middle point. The allowance of each is 1%.

| Cell | State | Slew (ns) | Load (pF) | One-sided against central sigma | Gate source against delvto sigma | Many copies against one copy at 1 ps | delvto in the same sense | Met |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.29% (fall_transition) | -0.30% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | -0.28% (fall_transition) | -0.30% (cell_rise) | +0.02% (rise_transition) | yes | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | -0.30% (fall_transition) | -0.34% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_buf_8 | A | 0.3294 | 0.5184 | -0.34% (fall_transition) | -0.34% (cell_fall) | +0.01% (fall_transition) | yes | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.3294 | 0.1296 | -0.31% (fall_transition) | -0.49% (cell_fall) | +0.02% (fall_transition) | yes | yes |
| sg13g2_xnor2_1 | A.B=0 | 0.3294 | 0.0648 | -0.30% (fall_transition) | -0.34% (cell_rise) | +0.01% (fall_transition) | yes | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 0.3294 | 0.0648 | -0.30% (fall_transition) | -0.34% (cell_rise) | +0.01% (fall_transition) | yes | yes |

The window rule is held against a window whose lead and time after the input edge are 3 times as long, at the smallest and the middle point of every state. The nominal values must agree within 0.2% and the sigma within 1%.

| Cell | State | Slew (ns) | Load (pF) | Nominal | Sigma | Met |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.001% (cell_rise) | +0.120% (rise_transition) | yes |
| sg13g2_nand2_1 | A.B=1 | 0.0186 | 0.001 | +0.000% (fall_transition) | -0.001% (fall_transition) | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | +0.000% (cell_fall) | -0.003% (fall_transition) | yes |
| sg13g2_nand2_1 | B.A=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_nand2_1 | B.A=1 | 0.3294 | 0.0648 | -0.000% (cell_fall) | -0.001% (fall_transition) | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | +0.000% (rise_transition) | -0.006% (rise_transition) | yes |
| sg13g2_nor3_1 | B.A=0.C=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_nor3_1 | B.A=0.C=0 | 0.3294 | 0.0648 | +0.001% (rise_transition) | +0.023% (rise_transition) | yes |
| sg13g2_nor3_1 | C.A=0.B=0 | 0.0186 | 0.001 | +0.000% (rise_transition) | -0.001% (rise_transition) | yes |
| sg13g2_nor3_1 | C.A=0.B=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.001% (rise_transition) | yes |
| sg13g2_buf_8 | A | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (rise_transition) | yes |
| sg13g2_buf_8 | A | 0.3294 | 0.5184 | -0.000% (cell_rise) | +0.000% (cell_fall) | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.0186 | 0.001 | -0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.3294 | 0.1296 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A0.A1=1.S=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A0.A1=1.S=0 | 0.3294 | 0.1296 | -0.000% (cell_rise) | -0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A1.A0=0.S=1 | 0.0186 | 0.001 | -0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | A1.A0=0.S=1 | 0.3294 | 0.1296 | +0.000% (cell_rise) | -0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | A1.A0=1.S=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (cell_fall) | yes |
| sg13g2_mux2_2 | A1.A0=1.S=1 | 0.3294 | 0.1296 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | S.A0=0.A1=1 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=0.A1=1 | 0.3294 | 0.1296 | -0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_mux2_2 | S.A0=1.A1=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=1.A1=0 | 0.3294 | 0.1296 | +0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_xnor2_1 | A.B=0 | 0.0186 | 0.001 | -0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_xnor2_1 | A.B=0 | 0.3294 | 0.0648 | +0.000% (cell_rise) | +0.000% (cell_rise) | yes |
| sg13g2_xnor2_1 | A.B=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (cell_fall) | yes |
| sg13g2_xnor2_1 | A.B=1 | 0.3294 | 0.0648 | -0.001% (cell_fall) | +0.003% (cell_fall) | yes |
| sg13g2_xnor2_1 | B.A=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_xnor2_1 | B.A=0 | 0.3294 | 0.0648 | +0.000% (rise_transition) | -0.060% (rise_transition) | yes |
| sg13g2_xnor2_1 | B.A=1 | 0.0186 | 0.001 | -0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_xnor2_1 | B.A=1 | 0.3294 | 0.0648 | -0.000% (cell_rise) | -0.000% (cell_rise) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 0.3294 | 0.0648 | -0.000% (cell_fall) | +0.001% (rise_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | 0.3294 | 0.0648 | +0.000% (rise_transition) | -0.050% (rise_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | 0.0186 | 0.001 | +0.001% (cell_rise) | -0.002% (cell_rise) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | 0.3294 | 0.0648 | -0.000% (fall_transition) | -0.042% (fall_transition) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | 0.0186 | 0.001 | -0.000% (fall_transition) | -0.000% (cell_fall) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | 0.0186 | 0.001 | +0.001% (cell_rise) | -0.002% (cell_rise) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | 0.3294 | 0.0648 | +0.000% (cell_rise) | +0.011% (rise_transition) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | 0.0186 | 0.001 | +0.002% (fall_transition) | -0.067% (cell_rise) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | 0.3294 | 0.0648 | -0.000% (cell_fall) | +0.008% (rise_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (cell_rise) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | 0.3294 | 0.0648 | +0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | -0.000% (cell_fall) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | 0.3294 | 0.0648 | +0.001% (rise_transition) | -0.009% (rise_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | 0.0186 | 0.001 | -0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | 0.3294 | 0.0648 | +0.000% (cell_rise) | -0.030% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (fall_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.009% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | 0.0186 | 0.001 | +0.002% (cell_fall) | +0.008% (cell_fall) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | 0.3294 | 0.0648 | +0.000% (rise_transition) | -0.034% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | +0.033% (cell_rise) | yes |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | 0.3294 | 0.0648 | +0.000% (fall_transition) | +0.010% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | 0.0186 | 0.001 | -0.000% (cell_rise) | -0.000% (cell_fall) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | 0.3294 | 0.0648 | +0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | 0.0186 | 0.001 | -0.000% (cell_fall) | +0.022% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | 0.3294 | 0.0648 | -0.000% (cell_rise) | -0.000% (cell_rise) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | -0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | -0.011% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | 0.0186 | 0.001 | -0.000% (cell_fall) | +0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | 0.0186 | 0.001 | -0.015% (rise_transition) | +0.758% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | 0.3294 | 0.0648 | -0.000% (cell_rise) | +0.007% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | 0.3294 | 0.0648 | +0.001% (rise_transition) | +0.029% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | 0.0186 | 0.001 | +0.001% (rise_transition) | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | 0.3294 | 0.0648 | -0.000% (cell_rise) | -0.000% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | 0.0186 | 0.001 | +0.000% (cell_fall) | +0.000% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | 0.3294 | 0.0648 | +0.001% (rise_transition) | +0.029% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | 0.0186 | 0.001 | +0.000% (cell_rise) | -0.000% (cell_rise) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | 0.3294 | 0.0648 | +0.001% (rise_transition) | -0.015% (rise_transition) | yes |

The netlists of the kept transistors are held against the whole netlist at a point of the kit's index that the screen did not run, the sixth slew and the second load, in every state, by the sigma of each quantity, within 1%.

| Cell | State | Slew (ns) | Load (pF) | Sigma | Met |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 1.263 | 0.0234 | +0.000% (cell_rise) | yes |
| sg13g2_nand2_1 | A.B=1 | 1.263 | 0.0234 | -0.000% (fall_transition) | yes |
| sg13g2_nand2_1 | B.A=1 | 1.263 | 0.0234 | -0.000% (rise_transition) | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_nor3_1 | B.A=0.C=0 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_nor3_1 | C.A=0.B=0 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_buf_8 | A | 1.263 | 0.1872 | +0.000% (cell_rise) | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 1.263 | 0.0468 | -0.003% (fall_transition) | yes |
| sg13g2_mux2_2 | A0.A1=1.S=0 | 1.263 | 0.0468 | -0.005% (rise_transition) | yes |
| sg13g2_mux2_2 | A1.A0=0.S=1 | 1.263 | 0.0468 | -0.003% (fall_transition) | yes |
| sg13g2_mux2_2 | A1.A0=1.S=1 | 1.263 | 0.0468 | -0.003% (rise_transition) | yes |
| sg13g2_mux2_2 | S.A0=0.A1=1 | 1.263 | 0.0468 | -0.001% (cell_fall) | yes |
| sg13g2_mux2_2 | S.A0=1.A1=0 | 1.263 | 0.0468 | -0.000% (fall_transition) | yes |
| sg13g2_xnor2_1 | A.B=0 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_xnor2_1 | A.B=1 | 1.263 | 0.0234 | -0.001% (cell_fall) | yes |
| sg13g2_xnor2_1 | B.A=0 | 1.263 | 0.0234 | -0.001% (rise_transition) | yes |
| sg13g2_xnor2_1 | B.A=1 | 1.263 | 0.0234 | -0.001% (cell_fall) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 1.263 | 0.0234 | +0.005% (rise_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | 1.263 | 0.0234 | -0.003% (fall_transition) | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | 1.263 | 0.0234 | -0.006% (cell_rise) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | 1.263 | 0.0234 | -0.014% (rise_transition) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | 1.263 | 0.0234 | -0.013% (fall_transition) | yes |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | 1.263 | 0.0234 | -0.004% (fall_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | 1.263 | 0.0234 | -0.005% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | 1.263 | 0.0234 | -0.003% (rise_transition) | yes |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | 1.263 | 0.0234 | +0.006% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | 1.263 | 0.0234 | +0.002% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | 1.263 | 0.0234 | +0.002% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | 1.263 | 0.0234 | -0.001% (fall_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | 1.263 | 0.0234 | -0.002% (rise_transition) | yes |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | 1.263 | 0.0234 | -0.001% (rise_transition) | yes |

## Pin capacitance, leakage and internal power

Each energy run holds one copy of the cell on a supply of its own, with its side inputs tied to separate rails, and starts from its DC operating point. Its window holds on after the later of the input's end and the output's 50 % point for 8 output transitions or 5 ns, whichever is longer, at the options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear. The run must have settled: the supply current at its end, over and above the leakage of the final vector, may add no more than 100% of the allowance of the edge's internal energy in as long again as the window after the input's 50 % point, and the input current no more than 5.0% of the pin charge. The internal energy of an edge is the supply energy less leakage over the window (the first vector's until the input's 50 % point, the final vector's after it) and less C·VDD² of the load on the edge that charges it. The pin capacitance of an edge is the input's charge over the swing. Leakage is the supply power of each input vector at its DC operating point.

Arc states are run on a power index that starts from the kit's index and is refined as the Liberty index is. At the centre of every interval pair, bilinear interpolation must meet a direct run within 5% of the arc's internal energy over a cycle (the magnitudes of the rise and the fall edge added) or 0.0003 of the cycle's supply energy, whichever is larger, and within 5% of the pin capacitance, for every state and default arc. A pin edge that switches no output under a side vector is run on the slew index at the smallest load of the kit's index and refined on that axis alone.

| Cell | Power index | Checks | Worst centre over allowance | Passive side vectors | Worst passive centre | cell_leakage_power (pW) | Met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 7 × 8 | 2 | 0.61 | 0 | none | 47.38 | yes |
| sg13g2_nand2_1 | 7 × 7 | 1 | 0.88 | 2 | 0.08 | 58.58 | yes |
| sg13g2_nor3_1 | 7 × 7 | 1 | 0.74 | 9 | 0.24 | 50.9 | yes |
| sg13g2_buf_8 | 7 × 7 | 1 | 0.85 | 0 | none | 622.6 | yes |
| sg13g2_mux2_2 | 7 × 7 | 1 | 0.74 | 6 | 0.26 | 254.6 | yes |
| sg13g2_xnor2_1 | 7 × 7 | 1 | 0.67 | 0 | none | 144.6 | yes |
| sg13g2_a221oi_1 | 7 × 7 | 1 | 0.77 | 59 | 0.18 | 94.27 | yes |

Pin capacitances are in fF. Each value is the mean over the pin's side vectors at the middle slew, arc states at the middle load of the kit's index and passive vectors at its smallest, and each range the least and greatest over every run of that edge. capacitance is the mean of the rising and the falling value.

| Cell | Pin | capacitance | rise_capacitance | rise range | fall_capacitance | fall range |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.749 | 3.748 | 3.746 to 3.749 | 3.749 | 3.749 to 3.75 |
| sg13g2_nand2_1 | A | 3.024 | 2.988 | 2.226 to 3.749 | 3.06 | 2.37 to 3.75 |
| sg13g2_nand2_1 | B | 3.248 | 3.28 | 2.867 to 3.694 | 3.215 | 2.779 to 3.643 |
| sg13g2_nor3_1 | A | 3.091 | 3.054 | 2.813 to 3.678 | 3.127 | 2.908 to 3.741 |
| sg13g2_nor3_1 | B | 2.797 | 2.825 | 2.201 to 3.694 | 2.768 | 2.134 to 3.749 |
| sg13g2_nor3_1 | C | 2.591 | 2.657 | 2.245 to 3.817 | 2.524 | 2.075 to 3.819 |
| sg13g2_buf_8 | A | 9.69 | 9.689 | 9.676 to 9.69 | 9.691 | 9.68 to 9.693 |
| sg13g2_mux2_2 | A0 | 2.785 | 2.786 | 1.978 to 3.524 | 2.784 | 1.865 to 3.525 |
| sg13g2_mux2_2 | A1 | 2.785 | 2.786 | 1.978 to 3.524 | 2.784 | 1.865 to 3.525 |
| sg13g2_mux2_2 | S | 5.621 | 5.621 | 5.393 to 6.156 | 5.621 | 5.396 to 6.15 |
| sg13g2_xnor2_1 | A | 5.782 | 5.794 | 5.709 to 5.862 | 5.77 | 5.74 to 5.818 |
| sg13g2_xnor2_1 | B | 5.041 | 5.07 | 4.57 to 5.428 | 5.011 | 4.508 to 5.507 |
| sg13g2_a221oi_1 | A1 | 2.883 | 2.864 | 2.226 to 3.61 | 2.903 | 2.371 to 3.669 |
| sg13g2_a221oi_1 | A2 | 2.967 | 2.973 | 2.779 to 3.555 | 2.962 | 2.773 to 3.567 |
| sg13g2_a221oi_1 | B1 | 2.764 | 2.759 | 2.227 to 3.626 | 2.769 | 2.097 to 3.674 |
| sg13g2_a221oi_1 | B2 | 2.848 | 2.868 | 2.233 to 3.57 | 2.827 | 2.099 to 3.574 |
| sg13g2_a221oi_1 | C1 | 3.05 | 3.099 | 2.245 to 3.75 | 3.002 | 2.025 to 3.754 |

cell_leakage_power is the mean of the leakage of all input vectors, each vector taken as equally likely.

| Cell | when | leakage_power (pW) |
|---|---|---|
| sg13g2_inv_1 | !A | 40.66 |
| sg13g2_inv_1 | A | 54.09 |
| sg13g2_nand2_1 | !A&!B | 47.18 |
| sg13g2_nand2_1 | !A&B | 40.66 |
| sg13g2_nand2_1 | A&!B | 38.31 |
| sg13g2_nand2_1 | A&B | 108.2 |
| sg13g2_nor3_1 | !A&!B&!C | 125 |
| sg13g2_nor3_1 | !A&!B&C | 96.46 |
| sg13g2_nor3_1 | !A&B&!C | 66.44 |
| sg13g2_nor3_1 | !A&B&C | 35.19 |
| sg13g2_nor3_1 | A&!B&!C | 44.28 |
| sg13g2_nor3_1 | A&!B&C | 18.26 |
| sg13g2_nor3_1 | A&B&!C | 13.35 |
| sg13g2_nor3_1 | A&B&C | 8.146 |
| sg13g2_buf_8 | !A | 761.7 |
| sg13g2_buf_8 | A | 483.5 |
| sg13g2_mux2_2 | !A0&!A1&!S | 293.1 |
| sg13g2_mux2_2 | !A0&!A1&S | 283.1 |
| sg13g2_mux2_2 | !A0&A1&!S | 286.7 |
| sg13g2_mux2_2 | !A0&A1&S | 233.3 |
| sg13g2_mux2_2 | A0&!A1&!S | 244 |
| sg13g2_mux2_2 | A0&!A1&S | 276.7 |
| sg13g2_mux2_2 | A0&A1&!S | 214.7 |
| sg13g2_mux2_2 | A0&A1&S | 204.7 |
| sg13g2_xnor2_1 | !A&!B | 111 |
| sg13g2_xnor2_1 | !A&B | 184.4 |
| sg13g2_xnor2_1 | A&!B | 156.4 |
| sg13g2_xnor2_1 | A&B | 126.7 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&!C1 | 135 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&C1 | 138.8 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&!C1 | 128.5 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&C1 | 117.6 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&!C1 | 126.1 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&C1 | 117.6 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&!C1 | 131.1 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&C1 | 64.58 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&!C1 | 128.5 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&C1 | 117.6 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&!C1 | 122 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&C1 | 96.46 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&!C1 | 119.6 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&C1 | 96.46 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&!C1 | 109.9 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&C1 | 43.4 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&!C1 | 126.1 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&C1 | 117.6 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&!C1 | 119.6 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&C1 | 96.46 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&!C1 | 117.3 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&C1 | 96.46 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&!C1 | 109.9 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&C1 | 43.4 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&!C1 | 87.6 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&C1 | 35.55 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&!C1 | 86.75 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&C1 | 29.56 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&!C1 | 86.75 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&C1 | 29.56 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&!C1 | 26.5 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&C1 | 14.05 |

The noise check runs the first state at the smallest and middle point of the kit's index and at its fastest slew and largest load again at tolerances ten times tighter (reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16 method=gear). The noise of an internal energy, as a share of the cycle's supply energy, must stay within the floor of 0.0003. The window check runs the same points with a lead and a time after the input 3 times as long, within 50% of the allowance of the internal energy and 2.5% of the pin capacitance.

| Cell | State | Worst noise share | At (ns, pF, input) | Worst window ratio | At (ns, pF, input) | Met |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 5e-05 | 0.0186, 0.001, fall | 0.01 | 0.3294, 0.0648, fall | yes |
| sg13g2_nand2_1 | A.B=1 | 6.1e-05 | 0.0186, 0.001, fall | 0.00 | 0.0186, 0.3, fall | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 6.8e-05 | 0.0186, 0.001, fall | 0.22 | 0.3294, 0.0648, rise | yes |
| sg13g2_buf_8 | A | 5.9e-05 | 0.0186, 2.4, rise | 0.01 | 0.0186, 2.4, rise | yes |
| sg13g2_mux2_2 | A0.A1=0.S=0 | 0.00025 | 0.0186, 0.6, rise | 0.08 | 0.0186, 0.6, rise | yes |
| sg13g2_xnor2_1 | A.B=0 | 0.00012 | 0.0186, 0.001, rise | 0.41 | 0.0186, 0.3, fall | yes |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | 5.5e-05 | 0.3294, 0.0648, fall | 0.30 | 0.3294, 0.0648, rise | yes |

The hand checks of sg13g2_inv_1 give the following.

| Check | Step | Second simulation | Difference | Bound | Met |
|---|---|---|---|---|---|
| leakage current with the input low (pA) | 33.88 | NMOS off 16.23 and PMOS gate 17.65 | 0.00% | 2% | yes |
| supply energy of the rising output at 0.0186 ns and 0.3 pF (fJ) | 436.81 | C·VDD² 432 | +1.11% | 0 to 2% | yes |
| pin capacitance of A (fF) | 3.749 | AC at mid-rail 3.719 | 0.81% | 5% | yes |

The NMOS off current alone is 47.9% of the cell's leakage with the input low; the PMOS gate current, which flows from the supply into the input's driver, makes up the rest.

## Transistors left out of the sensitivity netlists

Before its index, the whole sensitivity netlist of every state and input edge runs at the middle and the four corners of the kit's index. A transistor whose gate the switching pin does not drive, and whose share of the variance of the edge's delay and of its transition stays below 0.1% at all five points, gets no copies in the netlists of that state and input edge, and its derivatives there are zero. Such transistors are left out in order of rising share while the sum of their shares stays below 0.5%. The table gives the largest share of each transistor left out, their sum, and the smallest largest share of the transistors kept whose gate the switching pin does not drive.

| Cell | State | Input edge | Copies of the whole netlist | Copies run | Left out | Largest share left out | Sum left out | Smallest share kept |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | rise | 9 | 9 | none | none | 0.000% | none |
| sg13g2_inv_1 | A | fall | 9 | 9 | none | none | 0.000% | none |
| sg13g2_nand2_1 | A.B=1 | rise | 17 | 13 | XP1 | XP1 0.054% | 0.054% | 42.01% |
| sg13g2_nand2_1 | A.B=1 | fall | 17 | 17 | none | none | 0.000% | 0.10% |
| sg13g2_nand2_1 | B.A=1 | rise | 17 | 13 | XP0 | XP0 0.051% | 0.051% | 72.25% |
| sg13g2_nand2_1 | B.A=1 | fall | 17 | 13 | XP0 | XP0 0.033% | 0.033% | 19.69% |
| sg13g2_nor3_1 | A.B=0.C=0 | rise | 25 | 17 | XN1, XN2 | XN1 0.027%, XN2 0.027% | 0.054% | 1.25% |
| sg13g2_nor3_1 | A.B=0.C=0 | fall | 25 | 25 | none | none | 0.000% | 0.12% |
| sg13g2_nor3_1 | B.A=0.C=0 | rise | 25 | 17 | XN0, XN2 | XN0 0.032%, XN2 0.032% | 0.063% | 0.27% |
| sg13g2_nor3_1 | B.A=0.C=0 | fall | 25 | 25 | none | none | 0.000% | 0.12% |
| sg13g2_nor3_1 | C.A=0.B=0 | rise | 25 | 17 | XN0, XN1 | XN0 0.049%, XN1 0.049% | 0.098% | 0.22% |
| sg13g2_nor3_1 | C.A=0.B=0 | fall | 25 | 25 | none | none | 0.000% | 0.13% |
| sg13g2_buf_8 | A | rise | 17 | 17 | none | none | 0.000% | 7.88% |
| sg13g2_buf_8 | A | fall | 17 | 17 | none | none | 0.000% | 21.65% |
| sg13g2_mux2_2 | A0.A1=0.S=0 | rise | 49 | 25 | XP1, XP0, XP3, XN4, XN0, XN3 | XP1 0.059%, XP0 0.005%, XP3 0.002%, XN4 0.000%, XN0 0.000%, XN3 0.004% | 0.070% | 0.44% |
| sg13g2_mux2_2 | A0.A1=0.S=0 | fall | 49 | 29 | XP0, XN4, XN2, XN0, XN3 | XP0 0.000%, XN4 0.000%, XN2 0.037%, XN0 0.000%, XN3 0.008% | 0.045% | 2.08% |
| sg13g2_mux2_2 | A0.A1=1.S=0 | rise | 49 | 29 | XP1, XP4, XP0, XP3, XN0 | XP1 0.067%, XP4 0.003%, XP0 0.000%, XP3 0.000%, XN0 0.000% | 0.071% | 3.07% |
| sg13g2_mux2_2 | A0.A1=1.S=0 | fall | 49 | 25 | XP4, XP0, XP3, XN4, XN2, XN0 | XP4 0.004%, XP0 0.000%, XP3 0.000%, XN4 0.004%, XN2 0.036%, XN0 0.000% | 0.044% | 1.81% |
| sg13g2_mux2_2 | A1.A0=0.S=1 | rise | 49 | 25 | XP1, XP0, XP3, XN2, XN0, XN1 | XP1 0.001%, XP0 0.000%, XP3 0.059%, XN2 0.000%, XN0 0.000%, XN1 0.004% | 0.064% | 0.42% |
| sg13g2_mux2_2 | A1.A0=0.S=1 | fall | 49 | 29 | XP0, XN4, XN2, XN0, XN1 | XP0 0.000%, XN4 0.037%, XN2 0.000%, XN0 0.000%, XN1 0.008% | 0.045% | 2.08% |
| sg13g2_mux2_2 | A1.A0=1.S=1 | rise | 49 | 29 | XP1, XP0, XP3, XP2, XN0 | XP1 0.000%, XP0 0.000%, XP3 0.067%, XP2 0.003%, XN0 0.000% | 0.070% | 3.04% |
| sg13g2_mux2_2 | A1.A0=1.S=1 | fall | 49 | 25 | XP1, XP0, XP2, XN4, XN2, XN0 | XP1 0.000%, XP0 0.000%, XP2 0.004%, XN4 0.036%, XN2 0.005%, XN0 0.001% | 0.046% | 1.88% |
| sg13g2_mux2_2 | S.A0=0.A1=1 | rise | 49 | 33 | XP4, XP3, XN2, XN1 | XP4 0.003%, XP3 0.000%, XN2 0.000%, XN1 0.004% | 0.007% | 0.42% |
| sg13g2_mux2_2 | S.A0=0.A1=1 | fall | 49 | 33 | XP4, XP3, XN2, XN1 | XP4 0.004%, XP3 0.001%, XN2 0.000%, XN1 0.007% | 0.011% | 2.61% |
| sg13g2_mux2_2 | S.A0=1.A1=0 | rise | 49 | 41 | XP2, XN3 | XP2 0.005%, XN3 0.005% | 0.010% | 0.30% |
| sg13g2_mux2_2 | S.A0=1.A1=0 | fall | 49 | 41 | XP2, XN3 | XP2 0.002%, XN3 0.004% | 0.006% | 1.05% |
| sg13g2_xnor2_1 | A.B=0 | rise | 41 | 33 | XP4, XN0 | XP4 0.040%, XN0 0.000% | 0.040% | 0.12% |
| sg13g2_xnor2_1 | A.B=0 | fall | 41 | 25 | XP4, XP1, XN0, XN4 | XP4 0.036%, XP1 0.005%, XN0 0.000%, XN4 0.013% | 0.053% | 12.61% |
| sg13g2_xnor2_1 | A.B=1 | rise | 41 | 29 | XP3, XP1, XN4 | XP3 0.030%, XP1 0.008%, XN4 0.000% | 0.038% | 9.38% |
| sg13g2_xnor2_1 | A.B=1 | fall | 41 | 33 | XP3, XP1 | XP3 0.038%, XP1 0.005% | 0.043% | 3.34% |
| sg13g2_xnor2_1 | B.A=0 | rise | 41 | 33 | XP4, XN1 | XP4 0.073%, XN1 0.076% | 0.149% | 0.11% |
| sg13g2_xnor2_1 | B.A=0 | fall | 41 | 25 | XP4, XP0, XN1, XN2 | XP4 0.036%, XP0 0.007%, XN1 0.000%, XN2 0.013% | 0.056% | 27.35% |
| sg13g2_xnor2_1 | B.A=1 | rise | 41 | 29 | XP2, XP0, XN2 | XP2 0.000%, XP0 0.009%, XN2 0.001% | 0.010% | 14.27% |
| sg13g2_xnor2_1 | B.A=1 | fall | 41 | 33 | XP2, XP0 | XP2 0.005%, XP0 0.006% | 0.011% | 0.10% |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | rise | 41 | 25 | XP3, XN4, XN3, XN2 | XP3 0.001%, XN4 0.016%, XN3 0.000%, XN2 0.016% | 0.032% | 0.44% |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=0.C1=0 | fall | 41 | 33 | XN3, XN1 | XN3 0.000%, XN1 0.017% | 0.017% | 0.11% |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | rise | 41 | 21 | XP4, XP3, XN4, XN3, XN2 | XP4 0.006%, XP3 0.001%, XN4 0.021%, XN3 0.000%, XN2 0.021% | 0.048% | 0.96% |
| sg13g2_a221oi_1 | A1.A2=1.B1=0.B2=1.C1=0 | fall | 41 | 29 | XP4, XN3, XN1 | XP4 0.017%, XN3 0.000%, XN1 0.022% | 0.039% | 0.11% |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | rise | 41 | 29 | XP1, XP3, XN4 | XP1 0.005%, XP3 0.001%, XN4 0.009% | 0.015% | 0.61% |
| sg13g2_a221oi_1 | A1.A2=1.B1=1.B2=0.C1=0 | fall | 41 | 25 | XP1, XN4, XN3, XN1 | XP1 0.013%, XN4 0.068%, XN3 0.018%, XN1 0.019% | 0.118% | 0.60% |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | rise | 41 | 25 | XP0, XN4, XN3, XN2 | XP0 0.001%, XN4 0.015%, XN3 0.000%, XN2 0.015% | 0.031% | 0.42% |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=0.C1=0 | fall | 41 | 29 | XN4, XN3, XN2 | XN4 0.068%, XN3 0.000%, XN2 0.068% | 0.136% | 0.61% |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | rise | 41 | 21 | XP4, XP0, XN4, XN3, XN2 | XP4 0.005%, XP0 0.001%, XN4 0.017%, XN3 0.000%, XN2 0.017% | 0.040% | 0.52% |
| sg13g2_a221oi_1 | A2.A1=1.B1=0.B2=1.C1=0 | fall | 41 | 25 | XP4, XN4, XN3, XN2 | XP4 0.013%, XN4 0.068%, XN3 0.000%, XN2 0.068% | 0.149% | 0.60% |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | rise | 41 | 29 | XP1, XP0, XN4 | XP1 0.005%, XP0 0.001%, XN4 0.009% | 0.014% | 0.37% |
| sg13g2_a221oi_1 | A2.A1=1.B1=1.B2=0.C1=0 | fall | 41 | 29 | XP1, XN4, XN3 | XP1 0.010%, XN4 0.047%, XN3 0.012% | 0.069% | 0.43% |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | rise | 41 | 17 | XP4, XP3, XP0, XN4, XN1, XN0 | XP4 0.004%, XP3 0.015%, XP0 0.015%, XN4 0.030%, XN1 0.000%, XN0 0.030% | 0.096% | 4.84% |
| sg13g2_a221oi_1 | B1.A1=0.A2=0.B2=1.C1=0 | fall | 41 | 37 | XN1 | XN1 0.000% | 0.000% | 0.11% |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | rise | 41 | 21 | XP4, XP3, XN4, XN1, XN0 | XP4 0.004%, XP3 0.000%, XN4 0.031%, XN1 0.000%, XN0 0.031% | 0.066% | 0.20% |
| sg13g2_a221oi_1 | B1.A1=0.A2=1.B2=1.C1=0 | fall | 41 | 33 | XP3, XN1 | XP3 0.000%, XN1 0.000% | 0.000% | 0.11% |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | rise | 41 | 29 | XP4, XP0, XN4 | XP4 0.003%, XP0 0.000%, XN4 0.015% | 0.018% | 0.16% |
| sg13g2_a221oi_1 | B1.A1=1.A2=0.B2=1.C1=0 | fall | 41 | 25 | XP0, XN4, XN3, XN1 | XP0 0.000%, XN4 0.068%, XN3 0.096%, XN1 0.018% | 0.182% | 0.10% |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | rise | 41 | 17 | XP1, XP3, XP0, XN4, XN1, XN0 | XP1 0.004%, XP3 0.007%, XP0 0.007%, XN4 0.029%, XN1 0.000%, XN0 0.029% | 0.076% | 2.75% |
| sg13g2_a221oi_1 | B2.A1=0.A2=0.B1=1.C1=0 | fall | 41 | 25 | XP1, XN4, XN1, XN0 | XP1 0.078%, XN4 0.071%, XN1 0.000%, XN0 0.071% | 0.220% | 2.59% |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | rise | 41 | 17 | XP1, XP3, XP0, XN4, XN1, XN0 | XP1 0.004%, XP3 0.000%, XP0 0.087%, XN4 0.029%, XN1 0.000%, XN0 0.029% | 0.149% | 2.74% |
| sg13g2_a221oi_1 | B2.A1=0.A2=1.B1=1.C1=0 | fall | 41 | 25 | XP3, XN4, XN1, XN0 | XP3 0.000%, XN4 0.068%, XN1 0.000%, XN0 0.068% | 0.137% | 0.10% |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | rise | 41 | 25 | XP1, XP3, XP0, XN4 | XP1 0.003%, XP3 0.075%, XP0 0.000%, XN4 0.014% | 0.092% | 1.12% |
| sg13g2_a221oi_1 | B2.A1=1.A2=0.B1=1.C1=0 | fall | 41 | 25 | XP1, XP0, XN4, XN1 | XP1 0.075%, XP0 0.000%, XN4 0.047%, XN1 0.012% | 0.134% | 7.29% |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | rise | 41 | 9 | XP4, XP1, XP3, XP0, XN3, XN2, XN1, XN0 | XP4 0.017%, XP1 0.017%, XP3 0.016%, XP0 0.016%, XN3 0.000%, XN2 0.046%, XN1 0.000%, XN0 0.046% | 0.158% | none |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=0 | fall | 41 | 33 | XN3, XN1 | XN3 0.000%, XN1 0.000% | 0.000% | 0.16% |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | rise | 41 | 13 | XP4, XP3, XP0, XN3, XN2, XN1, XN0 | XP4 0.000%, XP3 0.013%, XP0 0.013%, XN3 0.000%, XN2 0.046%, XN1 0.000%, XN0 0.046% | 0.118% | 0.23% |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=0.B2=1 | fall | 41 | 29 | XP4, XN3, XN1 | XP4 0.002%, XN3 0.000%, XN1 0.000% | 0.002% | 0.13% |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | rise | 41 | 21 | XP1, XP3, XP0, XN1, XN0 | XP1 0.000%, XP3 0.010%, XP0 0.010%, XN1 0.000%, XN0 0.017% | 0.037% | 0.17% |
| sg13g2_a221oi_1 | C1.A1=0.A2=0.B1=1.B2=0 | fall | 41 | 25 | XP1, XN3, XN1, XN0 | XP1 0.001%, XN3 0.019%, XN1 0.000%, XN0 0.072% | 0.091% | 2.38% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | rise | 41 | 13 | XP4, XP1, XP3, XN3, XN2, XN1, XN0 | XP4 0.011%, XP1 0.011%, XP3 0.000%, XN3 0.000%, XN2 0.046%, XN1 0.000%, XN0 0.046% | 0.115% | 0.18% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=0 | fall | 41 | 29 | XP3, XN3, XN1 | XP3 0.000%, XN3 0.000%, XN1 0.000% | 0.000% | 0.15% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | rise | 41 | 17 | XP4, XP3, XN3, XN2, XN1, XN0 | XP4 0.000%, XP3 0.000%, XN3 0.000%, XN2 0.046%, XN1 0.000%, XN0 0.046% | 0.092% | 0.16% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=0.B2=1 | fall | 41 | 25 | XP4, XP3, XN3, XN1 | XP4 0.004%, XP3 0.000%, XN3 0.000%, XN1 0.000% | 0.004% | 0.13% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | rise | 41 | 25 | XP1, XP3, XN1, XN0 | XP1 0.000%, XP3 0.000%, XN1 0.000%, XN0 0.017% | 0.017% | 0.11% |
| sg13g2_a221oi_1 | C1.A1=0.A2=1.B1=1.B2=0 | fall | 41 | 21 | XP1, XP3, XN3, XN1, XN0 | XP1 0.002%, XP3 0.000%, XN3 0.020%, XN1 0.000%, XN0 0.072% | 0.095% | 19.72% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | rise | 41 | 21 | XP4, XP1, XP0, XN3, XN2 | XP4 0.009%, XP1 0.009%, XP0 0.000%, XN3 0.000%, XN2 0.017% | 0.034% | 0.13% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=0 | fall | 41 | 25 | XP0, XN3, XN2, XN1 | XP0 0.000%, XN3 0.000%, XN2 0.076%, XN1 0.021% | 0.098% | 2.84% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | rise | 41 | 25 | XP4, XP0, XN3, XN2 | XP4 0.000%, XP0 0.000%, XN3 0.000%, XN2 0.017% | 0.017% | 0.11% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=0.B2=1 | fall | 41 | 21 | XP4, XP0, XN3, XN2, XN1 | XP4 0.002%, XP0 0.000%, XN3 0.000%, XN2 0.072%, XN1 0.020% | 0.095% | 19.72% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | rise | 41 | 29 | XP1, XP3, XP0 | XP1 0.000%, XP3 0.093%, XP0 0.000% | 0.093% | 0.11% |
| sg13g2_a221oi_1 | C1.A1=1.A2=0.B1=1.B2=0 | fall | 41 | 25 | XP1, XP0, XN3, XN1 | XP1 0.002%, XP0 0.000%, XN3 0.014%, XN1 0.014% | 0.029% | 11.25% |

## Transistor shares of the delay variance

The tables give, for every arc state at the cell's middle point, each transistor's sigma of each parameter and its share of the variance of cell_rise and cell_fall. Shares of one edge add up to 100 % over the whole table. A transistor left out of the netlists of the state and input edge reads 0.0 % there, and its screened share is given in the table above.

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

At 0.3294 ns and 0.1296 pF, cell_rise is 390.14 ± 8.241 ps and cell_fall 412.80 ± 6.116 ps. The transition sigmas are 6.110 ps rising and 4.055 ps falling.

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

At 0.3294 ns and 0.1296 pF, cell_rise is 387.46 ± 8.220 ps and cell_fall 408.37 ± 5.956 ps. The transition sigmas are 6.070 ps rising and 4.189 ps falling.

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

### sg13g2_xnor2_1, A.B=0

At 0.3294 ns and 0.0648 pF, cell_rise is 551.55 ± 8.738 ps and cell_fall 451.54 ± 10.625 ps. The transition sigmas are 9.285 ps rising and 8.282 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 12.4% | 1.5% | 0.3% | 19.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 22.6% | 3.7% | 1.0% | 39.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 19.9% | 2.1% | 0.3% | 0.1% |
| XN1 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 68.2% | 7.9% | 1.3% | 0.2% |

### sg13g2_xnor2_1, A.B=1

At 0.3294 ns and 0.0648 pF, cell_rise is 348.91 ± 8.793 ps and cell_fall 437.13 ± 8.693 ps. The transition sigmas are 6.686 ps rising and 8.746 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 8.2% | 1.8% | 0.4% | 29.2% | 0.0% | 0.0% | 0.0% | 0.2% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 12.2% | 0.8% | 0.2% | 6.3% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.1% | 56.4% | 6.1% | 0.7% | 0.1% |
| XN1 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 56.2% | 2.3% | 0.3% | 1.2% | 0.4% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.2% | 0.0% | 0.0% | 0.0% | 0.1% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 10.8% | 4.3% | 0.8% | 0.4% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_xnor2_1, B.A=0

At 0.3294 ns and 0.0648 pF, cell_rise is 570.46 ± 8.784 ps and cell_fall 443.26 ± 10.448 ps. The transition sigmas are 9.016 ps rising and 8.064 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 35.0% | 3.1% | 0.7% | 38.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 2.6% | 1.4% | 0.6% | 18.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 19.3% | 2.1% | 0.3% | 0.1% |
| XN1 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 68.9% | 7.8% | 1.3% | 0.2% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_xnor2_1, B.A=1

At 0.3294 ns and 0.0648 pF, cell_rise is 342.08 ± 8.295 ps and cell_fall 422.61 ± 8.664 ps. The transition sigmas are 6.679 ps rising and 8.966 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 9.2% | 2.0% | 0.4% | 32.9% | 0.0% | 0.0% | 0.0% | 0.3% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.2% | 0.0% | 0.0% | 0.0% | 11.8% | 0.7% | 0.2% | 5.4% |
| XP0 | sg13_lv_pmos | 0.84 | 0.13 | 6.64 | 1.01 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.1% | 57.3% | 6.2% | 0.7% | 0.1% |
| XN1 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 0.3% | 0.2% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.64 | 0.13 | 13.4 | 1.76 | 3.86 | 2.06 | 51.5% | 1.8% | 0.2% | 1.1% | 0.6% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 11.0% | 4.4% | 0.8% | 0.4% |

### sg13g2_a221oi_1, A1.A2=1.B1=0.B2=0.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 666.06 ± 9.535 ps and cell_fall 484.11 ± 11.543 ps. The transition sigmas are 9.680 ps rising and 8.393 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.0% | 1.7% | 0.3% | 19.8% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.3% | 0.1% | 0.0% | 1.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.3% | 0.1% | 0.0% | 1.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 19.6% | 3.3% | 1.0% | 36.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.7% | 2.5% | 0.5% | 0.3% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 83.4% | 6.1% | 0.8% | 0.8% |

### sg13g2_a221oi_1, A1.A2=1.B1=0.B2=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 760.56 ± 10.732 ps and cell_fall 480.94 ± 11.474 ps. The transition sigmas are 11.497 ps rising and 8.316 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.7% | 1.4% | 0.3% | 16.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.3% | 1.3% | 0.4% | 15.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.0% | 2.6% | 0.7% | 27.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.6% | 2.4% | 0.5% | 0.3% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 83.5% | 6.1% | 0.8% | 0.8% |

### sg13g2_a221oi_1, A1.A2=1.B1=1.B2=0.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 777.80 ± 10.992 ps and cell_fall 482.29 ± 11.527 ps. The transition sigmas are 11.739 ps rising and 8.557 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.8% | 1.4% | 0.3% | 16.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.4% | 1.3% | 0.4% | 15.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.6% | 2.6% | 0.7% | 27.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.7% | 2.4% | 0.5% | 0.3% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 83.4% | 6.1% | 0.8% | 0.8% |

### sg13g2_a221oi_1, A2.A1=1.B1=0.B2=0.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 678.43 ± 9.725 ps and cell_fall 468.97 ± 11.067 ps. The transition sigmas are 9.877 ps rising and 8.773 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.2% | 1.7% | 0.4% | 20.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.3% | 0.1% | 0.0% | 1.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.3% | 0.1% | 0.0% | 1.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 19.2% | 3.3% | 1.0% | 35.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 66.4% | 8.0% | 1.3% | 0.1% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 21.4% | 2.3% | 0.3% | 0.1% |

### sg13g2_a221oi_1, A2.A1=1.B1=0.B2=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 775.60 ± 10.959 ps and cell_fall 465.80 ± 10.999 ps. The transition sigmas are 11.736 ps rising and 8.702 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.8% | 1.4% | 0.3% | 16.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.4% | 1.3% | 0.4% | 15.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.7% | 2.6% | 0.7% | 27.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 66.8% | 8.0% | 1.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 21.1% | 2.3% | 0.3% | 0.1% |

### sg13g2_a221oi_1, A2.A1=1.B1=1.B2=0.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 792.82 ± 11.218 ps and cell_fall 467.11 ± 11.045 ps. The transition sigmas are 11.971 ps rising and 8.945 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.0% | 1.4% | 0.3% | 16.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.4% | 1.3% | 0.4% | 15.6% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.3% | 2.5% | 0.7% | 27.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 66.5% | 8.0% | 1.3% | 0.2% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 21.3% | 2.3% | 0.3% | 0.1% |

### sg13g2_a221oi_1, B1.A1=0.A2=0.B2=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 651.65 ± 9.131 ps and cell_fall 467.47 ± 11.134 ps. The transition sigmas are 9.737 ps rising and 7.982 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.1% | 1.5% | 0.3% | 17.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 23.9% | 3.4% | 0.9% | 35.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.4% | 2.3% | 0.5% | 0.3% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 84.0% | 6.0% | 0.8% | 0.8% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, B1.A1=0.A2=1.B2=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 757.31 ± 10.373 ps and cell_fall 468.01 ± 11.147 ps. The transition sigmas are 11.434 ps rising and 7.983 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 13.6% | 1.3% | 0.2% | 14.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 21.3% | 2.7% | 0.7% | 27.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.9% | 1.2% | 0.5% | 14.8% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.4% | 2.3% | 0.5% | 0.3% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 83.9% | 6.0% | 0.8% | 0.8% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, B1.A1=1.A2=0.B2=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 774.58 ± 10.634 ps and cell_fall 469.30 ± 11.195 ps. The transition sigmas are 11.675 ps rising and 8.224 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 13.8% | 1.3% | 0.3% | 14.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 20.8% | 2.7% | 0.7% | 27.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.9% | 1.2% | 0.5% | 14.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 5.4% | 2.3% | 0.5% | 0.3% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 83.8% | 6.0% | 0.8% | 0.8% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, B2.A1=0.A2=0.B1=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 664.05 ± 9.325 ps and cell_fall 452.52 ± 10.679 ps. The transition sigmas are 9.945 ps rising and 8.360 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.3% | 1.5% | 0.3% | 18.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 23.4% | 3.4% | 0.9% | 35.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 68.2% | 7.9% | 1.3% | 0.2% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 19.9% | 2.1% | 0.3% | 0.1% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, B2.A1=0.A2=1.B1=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 772.34 ± 10.602 ps and cell_fall 453.04 ± 10.690 ps. The transition sigmas are 11.667 ps rising and 8.361 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 13.8% | 1.3% | 0.3% | 14.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 20.9% | 2.7% | 0.7% | 27.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.9% | 1.2% | 0.5% | 14.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 68.2% | 7.9% | 1.3% | 0.2% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 19.9% | 2.1% | 0.3% | 0.1% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, B2.A1=1.A2=0.B1=1.C1=0

At 0.3294 ns and 0.0648 pF, cell_rise is 789.58 ± 10.861 ps and cell_fall 454.28 ± 10.733 ps. The transition sigmas are 11.910 ps rising and 8.603 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.0% | 1.3% | 0.3% | 14.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 20.4% | 2.7% | 0.7% | 27.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.9% | 1.2% | 0.5% | 15.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 67.9% | 8.0% | 1.3% | 0.2% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 20.1% | 2.1% | 0.3% | 0.1% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=0.B1=0.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 555.89 ± 7.880 ps and cell_fall 337.40 ± 9.056 ps. The transition sigmas are 7.344 ps rising and 5.060 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 42.5% | 3.8% | 0.8% | 46.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 1.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 1.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 1.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.0% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=0.B1=0.B2=1

At 0.3294 ns and 0.0648 pF, cell_rise is 650.71 ± 9.174 ps and cell_fall 337.68 ± 9.065 ps. The transition sigmas are 9.552 ps rising and 5.060 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 37.6% | 2.9% | 0.6% | 35.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.2% | 1.4% | 0.5% | 16.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.0% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=0.B1=1.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 664.88 ± 9.404 ps and cell_fall 338.25 ± 9.086 ps. The transition sigmas are 9.762 ps rising and 5.208 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 37.2% | 2.9% | 0.6% | 35.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.3% | 1.4% | 0.5% | 16.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.1% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=1.B1=0.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 647.60 ± 9.075 ps and cell_fall 337.67 ± 9.064 ps. The transition sigmas are 9.431 ps rising and 5.060 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 38.6% | 3.0% | 0.6% | 36.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 0.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 2.0% | 1.2% | 0.5% | 15.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.0% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=1.B1=0.B2=1

At 0.3294 ns and 0.0648 pF, cell_rise is 744.59 ± 10.292 ps and cell_fall 337.89 ± 9.071 ps. The transition sigmas are 11.296 ps rising and 5.059 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 35.0% | 2.4% | 0.5% | 28.6% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.5% | 1.2% | 0.4% | 13.6% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.5% | 0.9% | 0.4% | 12.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 89.0% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=0.A2=1.B1=1.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 761.79 ± 10.559 ps and cell_fall 338.47 ± 9.092 ps. The transition sigmas are 11.539 ps rising and 5.208 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.6% | 2.4% | 0.5% | 28.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.5% | 1.2% | 0.4% | 13.8% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.5% | 1.0% | 0.4% | 12.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=1.A2=0.B1=0.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 661.75 ± 9.302 ps and cell_fall 338.24 ± 9.085 ps. The transition sigmas are 9.638 ps rising and 5.208 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 38.3% | 3.0% | 0.6% | 36.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 1.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.2% | 0.1% | 0.0% | 1.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 2.0% | 1.2% | 0.5% | 15.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=1.A2=0.B1=0.B2=1

At 0.3294 ns and 0.0648 pF, cell_rise is 761.79 ± 10.559 ps and cell_fall 338.47 ± 9.092 ps. The transition sigmas are 11.539 ps rising and 5.208 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.6% | 2.4% | 0.5% | 28.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.5% | 1.2% | 0.4% | 13.8% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.5% | 1.0% | 0.4% | 12.2% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_a221oi_1, C1.A1=1.A2=0.B1=1.B2=0

At 0.3294 ns and 0.0648 pF, cell_rise is 779.01 ± 10.827 ps and cell_fall 339.05 ± 9.110 ps. The transition sigmas are 11.782 ps rising and 5.352 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 34.3% | 2.4% | 0.5% | 28.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP4 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.6% | 1.3% | 0.4% | 14.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP3 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.5% | 1.0% | 0.4% | 12.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN4 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.9% | 9.4% | 1.3% | 0.4% |
| XN3 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

## Run

| Group of runs | Decks | Copies | Simulated | From the cache | Wall time (s) | ngspice time (s) | ngspice time, cached (s) |
|---|---|---|---|---|---|---|---|
| functions | 7 | 0 | 7 | 0 | 2 | 2 | 0 s |
| probes, whole netlists | 38 | 380 | 0 | 38 | 0 | 0 | 26 s |
| screen, whole netlists | 76 | 14540 | 0 | 76 | 2 | 0 | 917 s |
| probes, batch 1 | 76 | 6080 | 0 | 76 | 1 | 0 | 318 s |
| sensitivity, batch 1 | 1140 | 158100 | 0 | 1140 | 35 | 0 | 7829 s |
| sensitivity, batch 2 | 314 | 39333 | 0 | 314 | 8 | 0 | 2252 s |
| sensitivity, batch 3 | 559 | 73020 | 0 | 559 | 19 | 0 | 3675 s |
| sensitivity, batch 4 | 134 | 14423 | 0 | 134 | 3 | 0 | 785 s |
| sensitivity, batch 5 | 470 | 59714 | 0 | 470 | 12 | 0 | 2959 s |
| sensitivity, batch 6 | 17 | 784 | 0 | 17 | 0 | 0 | 35 s |
| sensitivity, batch 7 | 106 | 12611 | 0 | 106 | 3 | 0 | 565 s |
| nominal, batch 1 | 1140 | 6460 | 0 | 1140 | 13 | 0 | 409 s |
| nominal, batch 2 | 753 | 4351 | 0 | 753 | 7 | 0 | 296 s |
| nominal, batch 3 | 1809 | 10663 | 0 | 1809 | 18 | 0 | 700 s |
| nominal, batch 4 | 1196 | 7014 | 0 | 1196 | 11 | 0 | 424 s |
| nominal, batch 5 | 4666 | 27815 | 0 | 4666 | 39 | 0 | 1742 s |
| nominal, batch 6 | 907 | 5267 | 0 | 907 | 7 | 0 | 337 s |
| nominal, batch 7 | 6096 | 36489 | 0 | 6096 | 60 | 0 | 2328 s |
| nominal, batch 8 | 263 | 1453 | 0 | 263 | 2 | 0 | 118 s |
| nominal, batch 9 | 2470 | 14543 | 0 | 2470 | 20 | 0 | 1035 s |
| nominal, batch 10 | 59 | 228 | 0 | 59 | 1 | 0 | 25 s |
| nominal, batch 11 | 1046 | 6226 | 0 | 1046 | 9 | 0 | 431 s |
| nominal, batch 12 | 4 | 8 | 0 | 4 | 0 | 0 | 1 s |
| nominal, batch 13 | 160 | 944 | 0 | 160 | 1 | 0 | 59 s |
| second simulations, sg13g2_inv_1 | 11 | 0 | 0 | 11 | 0 | 0 | 3 s |
| second simulations, sg13g2_nand2_1 | 17 | 0 | 0 | 17 | 0 | 0 | 9 s |
| second simulations, sg13g2_nor3_1 | 23 | 0 | 0 | 23 | 0 | 0 | 20 s |
| second simulations, sg13g2_buf_8 | 11 | 0 | 0 | 11 | 0 | 0 | 6 s |
| second simulations, sg13g2_mux2_2 | 41 | 0 | 0 | 41 | 0 | 0 | 170 s |
| second simulations, sg13g2_xnor2_1 | 29 | 0 | 0 | 29 | 0 | 0 | 71 s |
| second simulations, sg13g2_a221oi_1 | 131 | 0 | 0 | 131 | 1 | 0 | 267 s |
| leakage | 7 | 60 | 0 | 7 | 0 | 0 | 2 s |
| energy, batch 1 | 1140 | 6460 | 0 | 1140 | 12 | 0 | 789 s |
| energy, batch 2 | 2 | 8 | 0 | 2 | 0 | 0 | 1 s |
| energy, batch 3 | 6 | 34 | 0 | 6 | 0 | 0 | 3 s |
| passive, batch 1 | 456 | 1976 | 0 | 456 | 4 | 0 | 347 s |
| energy, tighter, sg13g2_inv_1 | 2 | 6 | 0 | 2 | 0 | 0 | 1 s |
| energy, longer, sg13g2_inv_1 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| hand checks, sg13g2_inv_1 | 2 | 0 | 0 | 2 | 0 | 0 | 0 s |
| energy, tighter, sg13g2_nand2_1 | 2 | 6 | 0 | 2 | 0 | 0 | 1 s |
| energy, longer, sg13g2_nand2_1 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| energy, tighter, sg13g2_nor3_1 | 2 | 6 | 0 | 2 | 0 | 0 | 1 s |
| energy, longer, sg13g2_nor3_1 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| energy, tighter, sg13g2_buf_8 | 2 | 6 | 0 | 2 | 0 | 0 | 1 s |
| energy, longer, sg13g2_buf_8 | 2 | 6 | 0 | 2 | 0 | 0 | 3 s |
| energy, tighter, sg13g2_mux2_2 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| energy, longer, sg13g2_mux2_2 | 2 | 6 | 0 | 2 | 0 | 0 | 5 s |
| energy, tighter, sg13g2_xnor2_1 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| energy, longer, sg13g2_xnor2_1 | 2 | 6 | 0 | 2 | 0 | 0 | 3 s |
| energy, tighter, sg13g2_a221oi_1 | 2 | 6 | 0 | 2 | 0 | 0 | 2 s |
| energy, longer, sg13g2_a221oi_1 | 2 | 6 | 0 | 2 | 0 | 0 | 3 s |

The step took 890 s of wall time and 2 s of ngspice time summed over workers. The results taken from the cache had cost 28984 s of ngspice time when they were simulated.
