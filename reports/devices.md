# Device tables

This report was written by `jetty-sigma devices` (jetty_sigma/devices.py) for the run `jetty-sigma devices --grid full --out build/devices --report reports/devices.md` at commit 0e21bde5c28f, with 6 workers on 6 cores.

## Grid

| Axis | Points |
|---|---|
| L (µm) | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10 |
| VGS (V) | 0 to 1.2 in 25 mV steps |
| VDS (V) | 0 to 1.2 in 25 mV steps |
| VSB (V) | 0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6 |

Each device is simulated at typ_1p20V_25C (mos_tt, 25 °C) with a finger width of 5 µm. PMOS voltages are swept with their signs reversed and stored as magnitudes.

## Run

| Item | Value |
|---|---|
| Decks simulated | 570 |
| Decks taken from the cache | 0 |
| Wall time of the step | 89 s |
| ngspice time of the decks simulated, summed over workers | 317 s |
| ngspice time of the cached decks when they were simulated | 0 s |

## Three-way agreement

gm and Cgg are extracted at every point from the operating point, from a DC derivative (gm over VGS ± 1 mV, Cgg from a rising and a falling 1 V/µs gate ramp) and from an AC analysis at 1 MHz. A point is flagged when two methods differ by more than 0.5% of the larger value plus 0.001 of the largest value of its L and VSB slice.

| Device | Points | Flagged gm | Flagged Cgg | Worst gm spread | Worst Cgg spread |
|---|---|---|---|---|---|
| sg13_lv_nmos | 218491 | 0 | 0 | 0.349% | 0.135% |
| sg13_lv_pmos | 218491 | 0 | 0 | 0.478% | 0.236% |

The worst spread is taken over points whose largest value lies above the floor.

### Flagged points

No point is flagged.

## Unseen points

The tables are read by `jetty_sigma.lookup` at 1000 random points of each device that lie off the grid in every axis, and compared with fresh operating points of the same run. The points are drawn with a fixed seed, log-uniform in L and uniform in the voltages. The first table holds the points with VGS of 0.1 V or more. Below that the devices are off and gm is set by leakage, which crosses zero in the PMOS. The second table holds all points, those below 0.1 V included.

### VGS of 0.1 V or more

| Device | Quantity | Points | Median | 95th percentile | Largest | Over 5 % | Largest at L, VGS, VDS, VSB |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | ID/W | 917 | 0.024% | 0.278% | 1.393% | 0 | 0.13716, 0.23802, 0.54444, 0.05845 |
| sg13_lv_nmos | gm/ID | 917 | 0.010% | 0.117% | 0.520% | 0 | 0.13486, 0.43787, 1.13679, 0.2223 |
| sg13_lv_nmos | gm/gds | 917 | 0.018% | 0.576% | 2.297% | 0 | 0.22598, 1.07677, 0.94827, 0.24707 |
| sg13_lv_nmos | Cgg/W | 917 | 0.009% | 0.101% | 0.260% | 0 | 1.9621, 0.19324, 0.44928, 0.26215 |
| sg13_lv_nmos | Cgd/W | 917 | 0.003% | 0.102% | 2.190% | 0 | 7.66936, 0.30003, 0.1633, 0.36538 |
| sg13_lv_nmos | Cdd/W | 917 | 0.006% | 0.088% | 1.397% | 0 | 7.66936, 0.30003, 0.1633, 0.36538 |
| sg13_lv_pmos | ID/W | 917 | 0.026% | 0.256% | 1.403% | 0 | 0.14027, 0.18179, 1.13643, 0.04446 |
| sg13_lv_pmos | gm/ID | 917 | 0.010% | 0.122% | 0.289% | 0 | 7.95835, 0.12238, 0.81254, 0.55851 |
| sg13_lv_pmos | gm/gds | 917 | 0.043% | 0.614% | 2.628% | 0 | 7.68942, 0.16437, 0.13962, 0.43192 |
| sg13_lv_pmos | Cgg/W | 917 | 0.010% | 0.154% | 0.415% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |
| sg13_lv_pmos | Cgd/W | 917 | 0.003% | 0.119% | 0.989% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |
| sg13_lv_pmos | Cdd/W | 917 | 0.006% | 0.103% | 0.998% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |

### All points

| Device | Quantity | Points | Median | 95th percentile | Largest | Over 5 % | Largest at L, VGS, VDS, VSB |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | ID/W | 1000 | 0.027% | 0.303% | 1.479% | 0 | 0.1394, 0.04969, 0.64468, 0.31582 |
| sg13_lv_nmos | gm/ID | 1000 | 0.010% | 0.113% | 0.520% | 0 | 0.13486, 0.43787, 1.13679, 0.2223 |
| sg13_lv_nmos | gm/gds | 1000 | 0.019% | 0.560% | 2.297% | 0 | 0.22598, 1.07677, 0.94827, 0.24707 |
| sg13_lv_nmos | Cgg/W | 1000 | 0.010% | 0.102% | 0.260% | 0 | 1.9621, 0.19324, 0.44928, 0.26215 |
| sg13_lv_nmos | Cgd/W | 1000 | 0.002% | 0.091% | 2.190% | 0 | 7.66936, 0.30003, 0.1633, 0.36538 |
| sg13_lv_nmos | Cdd/W | 1000 | 0.006% | 0.082% | 1.397% | 0 | 7.66936, 0.30003, 0.1633, 0.36538 |
| sg13_lv_pmos | ID/W | 1000 | 0.035% | 0.285% | 1.403% | 0 | 0.14027, 0.18179, 1.13643, 0.04446 |
| sg13_lv_pmos | gm/ID | 1000 | 0.012% | 0.153% | 10.725% | 5 | 3.80864, 0.02356, 0.95206, 0.46861 |
| sg13_lv_pmos | gm/gds | 1000 | 0.049% | 0.743% | 10.961% | 5 | 3.80864, 0.02356, 0.95206, 0.46861 |
| sg13_lv_pmos | Cgg/W | 1000 | 0.011% | 0.148% | 0.415% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |
| sg13_lv_pmos | Cgd/W | 1000 | 0.002% | 0.110% | 0.989% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |
| sg13_lv_pmos | Cdd/W | 1000 | 0.006% | 0.101% | 0.998% | 0 | 4.21957, 0.38298, 0.01588, 0.37379 |

## Reference device

The reference device of the Small-Signal Models chapter is an sg13_lv_nmos of W/L = 5/0.5 µm at ID = 50 µA and VDS = 0.6 V. At 25 °C this bias needs VGS = 434.52 mV. The chapter's Table 5.2 is printed beside the project's values for comparison only. The last column is the operating point at 27 °C, ngspice's default temperature, where VGS = 433.97 mV.

| Quantity | Operating point | DC derivative | AC at 1 MHz | Table 5.2 op | Table 5.2 DC | Table 5.2 AC | Operating point at 27 °C |
|---|---|---|---|---|---|---|---|
| gm (µS) | 502.2 | 502.2 | 502.2 | 499.5 | 499.5 | 499.6 | 499.5 |
| gds (µS) | 18.97 | 18.97 | 18.97 | 18.91 | 18.92 | 18.92 | 18.91 |
| gmb (µS) | 63.55 | 63.55 | 63.55 | 63.3 | 63.3 | 63.31 | 63.3 |
| Cgg (fF) | 20.98 | 20.98 | 20.98 | 20.97 |  | 20.97 | 20.97 |
| Cgd (fF) | 3.012 | 3.012 | 3.012 | 3.011 |  | 3.011 | 3.011 |
| Cgs (fF) | 16.63 |  | 16.63 |  |  |  | 16.62 |
| Cdd (fF) | 4.641 |  | 4.649 |  |  |  | 4.642 |

Cgg, Cgs and Cgd include the overlap capacitances, and Cdd includes the gate-drain overlap and the drain junction. The DC derivatives step gate, drain or bulk by 1 mV either way. The DC way of Cgg and Cgd is a rising and a falling 1 V/µs ramp of the gate or the drain through the bias, with half the difference of the two gate currents taken over dV/dt.
