# Cell arcs and sigma

This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 --out build/cells --report reports/cells.md` at commit 2c3b6297bb70, with 4 workers on 4 cores.

## Method

Each arc state is one input pin with one assignment of the side inputs under which the output follows that pin. At every slew and load of the index one netlist holds a nominal copy of the cell and one copy for each transistor and parameter: a 1.25 mV source in series with the gate for the threshold, and alters of `factuo` by 0.25%, `w` by 0.25% of W and `l` by 0.5 nm on the PSP instance. One input pulse gives both output edges. Delays are taken between the 50 % points and transitions between the 20 % and 80 % points. The sigma of each quantity is the root of Σ_i Σ_p (∂X/∂p_i)² σ_p²(W_i, L_i), with the per-device constants of the mismatch step at each transistor's total W and L.

Each input edge is followed by 4 times the delay plus output slew that a nominal probe found at the point, and the maximum step is the fastest 20–80 % time of the point over 25. Crossings are read on a cubic through the four nearest time points. Interpolation is checked at the centre of every interval pair against a direct run there. It misses where a delay or slew is off by more than 5% and 2 ps, or a sigma by more than 3% and 0.15 ps. The midpoints of the four sides of a missed pair then decide which axis gains the midpoint of its interval, or both where no side misses. The index is refined 1 time and checked again.

## Cells

| Cell | Function | States built | Slews × loads | Added points | Worst table error over allowance | Worst sigma error over allowance | Interpolation met |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | `!A` | 1 of 1 | 12 × 13 | 107 | 2.61 | 11.34 | no |
| sg13g2_nand2_1 | `!A|!B` | 2 of 2 | 13 × 13 | 240 | 2.08 | 11.33 | no |
| sg13g2_nor3_1 | `(!A&!B&!C)` | 3 of 3 | 13 × 13 | 360 | 1.87 | 11.69 | no |

Errors at centres are given as the largest ratio of error to allowance, which is above 1 where interpolation misses. Added points count the table points of all states beyond the 7 slews of the architecture and the cell's own kit load index. The worst centre of each cell after the last check is given below, the error being interpolation less the direct run.

| Cell | Kind | Over allowance | State | Slew (ns) | Load (pF) | Quantity | Error (ps) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | delay or transition | 2.61 | A | 0.29055 | 0.0066 | fall_transition | -11.670 | -13.0% |
| sg13g2_inv_1 | sigma | 11.34 | A | 0.56295 | 0.0066 | fall_transition | -1.701 | -41.2% |
| sg13g2_nand2_1 | delay or transition | 2.08 | A.B=1 | 0.29055 | 0.0066 | rise_transition | -10.820 | -10.4% |
| sg13g2_nand2_1 | sigma | 11.33 | A.B=1 | 0.79635 | 0.0066 | fall_transition | -1.865 | -34.0% |
| sg13g2_nor3_1 | delay or transition | 1.87 | C.A=0.B=0 | 0.29055 | 0.0066 | fall_transition | -8.681 | -9.4% |
| sg13g2_nor3_1 | sigma | 11.69 | C.A=0.B=0 | 0.56295 | 0.0066 | fall_transition | -1.754 | -41.1% |

Each check of the refinement is given below, the first on the kit's index.

| Cell | Check | Slews × loads | Centres | Missed | Worst delay or transition over allowance | Worst sigma over allowance |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0 | 7 × 7 | 36 | 20 | 3.77 | 18.40 |
| sg13g2_inv_1 | 1 | 12 × 13 | 132 | 54 | 2.61 | 11.34 |
| sg13g2_nand2_1 | 0 | 7 × 7 | 72 | 34 | 3.19 | 18.03 |
| sg13g2_nand2_1 | 1 | 13 × 13 | 288 | 93 | 2.08 | 11.33 |
| sg13g2_nor3_1 | 0 | 7 × 7 | 108 | 56 | 3.11 | 18.70 |
| sg13g2_nor3_1 | 1 | 13 × 13 | 432 | 150 | 1.87 | 11.69 |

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
| sg13g2_inv_1 | A | 0.3294 | 0.0648 | -0.50% (fall_transition) | -0.30% (cell_rise) | +0.02% (fall_transition) | yes | yes |
| sg13g2_nand2_1 | A.B=1 | 0.3294 | 0.0648 | -0.31% (fall_transition) | -0.30% (cell_rise) | +0.02% (rise_transition) | yes | yes |
| sg13g2_nor3_1 | A.B=0.C=0 | 0.3294 | 0.0648 | -0.49% (fall_transition) | -0.34% (cell_rise) | +0.02% (fall_transition) | yes | yes |

## Transistor shares of the delay variance

The tables give, for every arc state at the cell's middle point, each transistor's sigma of each parameter and its share of the variance of cell_rise and cell_fall. Shares of one edge add up to 100 % over the whole table.

### sg13g2_inv_1, A

At 0.3294 ns and 0.0648 pF, cell_rise is 355.22 ± 6.072 ps and cell_fall 324.27 ± 7.627 ps. The transition sigmas are 5.432 ps rising and 4.055 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.5% | 9.8% | 1.4% | 0.3% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 33.3% | 4.5% | 1.2% | 61.1% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nand2_1, A.B=1

At 0.3294 ns and 0.0648 pF, cell_rise is 357.99 ± 6.132 ps and cell_fall 435.87 ± 9.721 ps. The transition sigmas are 5.541 ps rising and 7.849 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 33.1% | 4.5% | 1.2% | 61.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 6.4% | 2.7% | 0.5% | 0.3% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 82.5% | 6.0% | 0.8% | 0.7% |

### sg13g2_nand2_1, B.A=1

At 0.3294 ns and 0.0648 pF, cell_rise is 362.68 ± 6.230 ps and cell_fall 429.69 ± 9.586 ps. The transition sigmas are 5.696 ps rising and 8.233 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 32.8% | 4.5% | 1.2% | 61.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 65.4% | 7.6% | 1.2% | 0.2% |
| XN0 | sg13_lv_nmos | 0.74 | 0.13 | 12.5 | 1.63 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 22.7% | 2.5% | 0.3% | 0.1% |

### sg13g2_nor3_1, A.B=0.C=0

At 0.3294 ns and 0.0648 pF, cell_rise is 727.82 ± 10.240 ps and cell_fall 329.88 ± 7.646 ps. The transition sigmas are 11.592 ps rising and 4.183 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 15.4% | 1.5% | 0.3% | 17.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 4.4% | 1.3% | 0.4% | 15.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.4% | 2.5% | 0.7% | 26.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.3% | 10.0% | 1.4% | 0.3% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nor3_1, B.A=0.C=0

At 0.3294 ns and 0.0648 pF, cell_rise is 739.80 ± 10.081 ps and cell_fall 326.32 ± 7.545 ps. The transition sigmas are 11.595 ps rising and 4.015 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 14.8% | 1.4% | 0.3% | 15.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 19.4% | 2.6% | 0.6% | 25.9% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 2.0% | 1.2% | 0.5% | 15.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.5% | 9.9% | 1.4% | 0.3% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |

### sg13g2_nor3_1, C.A=0.B=0

At 0.3294 ns and 0.0648 pF, cell_rise is 733.60 ± 10.178 ps and cell_fall 321.71 ± 7.426 ps. The transition sigmas are 11.598 ps rising and 3.827 ps falling.

| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | cell_rise ΔVT | cell_rise factuo | cell_rise w | cell_rise l | cell_fall ΔVT | cell_fall factuo | cell_fall w | cell_fall l |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XP2 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 33.2% | 2.3% | 0.5% | 27.5% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP1 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 3.9% | 1.3% | 0.4% | 14.7% | 0.0% | 0.0% | 0.0% | 0.0% |
| XP0 | sg13_lv_pmos | 1.12 | 0.13 | 5.75 | 0.879 | 3.89 | 2.01 | 1.7% | 1.0% | 0.4% | 13.1% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN0 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN1 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| XN2 | sg13_lv_nmos | 0.77 | 0.13 | 12.3 | 1.6 | 3.86 | 2.06 | 0.0% | 0.0% | 0.0% | 0.0% | 88.6% | 9.7% | 1.3% | 0.3% |

## Run

| Group of runs | Decks | Simulated | From the cache | ngspice time (s) |
|---|---|---|---|---|
| functions | 3 | 0 | 3 | 0 |
| probe, round 0, grid and centres | 18 | 0 | 18 | 0 |
| sensitivity, round 0, grid and centres | 510 | 0 | 510 | 0 |
| probe, round 0, sides | 12 | 0 | 12 | 0 |
| sensitivity, round 0, sides | 297 | 0 | 297 | 0 |
| probe, round 1, grid and centres | 29 | 0 | 29 | 0 |
| sensitivity, round 1, grid and centres | 1054 | 498 | 556 | 1592 |
| second simulations, sg13g2_inv_1 | 3 | 3 | 0 | 1 |
| second simulations, sg13g2_nand2_1 | 3 | 3 | 0 | 3 |
| second simulations, sg13g2_nor3_1 | 3 | 3 | 0 | 9 |

The step took 665 s of wall time and 1606 s of ngspice time summed over workers.
