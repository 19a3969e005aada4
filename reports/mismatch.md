# Mismatch constants

This report was written by `jetty-sigma mismatch` (jetty_sigma/mismatch.py) for the run `jetty-sigma mismatch --out build/mismatch --report reports/mismatch.md` at commit 0e21bde5c28f, with 6 workers on 6 cores.

## Method

Each geometry is one netlist of 1000 pairs drawn alike under `mos_tt_mismatch` with a fixed seed, the common gate swept from 0.1 to 1.2 V in 10 mV steps at |VDS| = 0.6 V. For every pair, ΔID/ID = Δβ/β − (gm/ID)·ΔVTH is fitted over the points with 3 < gm/ID < 8 V⁻¹, as in section 13.6 of the Noise and Mismatch chapter. Each sigma is printed with ±σ/√(2N). PMOS values are magnitudes.

The signature of each model parameter is measured at every geometry by a run under `mos_tt` in which one copy has the parameter of its PSP instance moved up and one down, by 5 mV for `delvto`, 1 % for `factuo`, 1 % of W for `w` and 2 nm for `l`. Both copies pass through the same extraction. The constants a, b, c and d are then fitted by weighted non-negative least squares to the pair covariances of the chapter, shape and cell sets, with the pair covariance 2 Σ σ_p² s_p s_pᵀ. Their uncertainties are the spread of 200 fits to pairs drawn again with replacement.

The shape set (0.5 × 4, 4 × 0.5 µm) is the project's addition to the design's sets. On a square, a `factuo` draw and a `w` draw both give a Δβ/β variance in 1/W², so the squares of the chapter set cannot tell the two apart, and at L = 0.13 µm the PMOS Δβ/β is ruled by the `l` draw.

## Run

| Item | Value |
|---|---|
| Decks simulated | 58 |
| Decks taken from the cache | 0 |
| Wall time of the step | 54 s |
| ngspice time of the decks simulated, summed over workers | 298 s |
| ngspice time of the cached decks when they were simulated | 0 s |

## Constants

Pair values are √2 times per-device values. The model file's values are the per-device sigmas of the kit's `sg13g2_moslv_mismatch.lib`. Table 13.3 is the Noise and Mismatch chapter's. Both are comparisons and gate nothing.

| Device | Constant | Fitted, per device | Fitted, pair | Model file, per device | Model file × √2 | Table 13.3 |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | a (delvto), mV·µm | 3.88 ± 0.026 | 5.48 ± 0.037 | 3.9 | 5.52 |  |
| sg13_lv_nmos | b (factuo), %·µm | 0.507 ± 0.0088 | 0.716 ± 0.012 | 0.5 | 0.707 |  |
| sg13_lv_nmos | c (w), nm | 3.86 ± 0.091 | 5.46 ± 0.13 | 4 | 5.66 |  |
| sg13_lv_nmos | d (l), nm | 2.06 ± 0.042 | 2.91 ± 0.059 | 2 | 2.83 |  |
| sg13_lv_nmos | A_VT (chapter set), mV·µm |  | 5.59 ± 0.097 | 3.9 | 5.52 | 5.7 |
| sg13_lv_nmos | A_β (chapter set), %·µm |  | 0.917 ± 0.016 | 0.5 | 0.707 | 0.88 |
| sg13_lv_pmos | a (delvto), mV·µm | 2.19 ± 0.016 | 3.1 ± 0.022 | 2.2 | 3.11 |  |
| sg13_lv_pmos | b (factuo), %·µm | 0.335 ± 0.016 | 0.474 ± 0.022 | 0.33 | 0.467 |  |
| sg13_lv_pmos | c (w), nm | 3.89 ± 0.11 | 5.49 ± 0.15 | 4 | 5.66 |  |
| sg13_lv_pmos | d (l), nm | 2.01 ± 0.023 | 2.85 ± 0.033 | 2 | 2.83 |  |
| sg13_lv_pmos | A_VT (chapter set), mV·µm |  | 3.08 ± 0.053 | 2.2 | 3.11 | 3 |
| sg13_lv_pmos | A_β (chapter set), %·µm |  | 0.721 ± 0.013 | 0.33 | 0.467 | 0.69 |

A_VT and A_β are the slopes of σ(ΔVTH) and σ(Δβ/β) against 1/√(WL) through the origin on the chapter set. A_β also carries the share of the w and l draws, which the model file's factuo constant does not.

The fit of sg13_lv_nmos used 14 geometries and left χ² = 34.4 on 38 degrees of freedom.
The fit of sg13_lv_pmos used 11 geometries and left χ² = 36.1 on 29 degrees of freedom.

## Geometries

Predicted values come from the fitted constants and the signatures at that geometry. The check geometries are never used in a fit.

| Device | Set | W × L (µm), fingers | Seed | σ(ΔVTH) (mV) | predicted | σ(Δβ/β) (%) | predicted | Correlation |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | chapter | 0.5 × 0.5, 1 | 394249 | 11.3 ± 0.25 | 11 | 1.83 ± 0.041 | 1.83 | -0.02 |
| sg13_lv_nmos | chapter | 1 × 1, 1 | 669987 | 5.47 ± 0.12 | 5.49 | 0.917 ± 0.02 | 0.93 | +0.05 |
| sg13_lv_nmos | chapter | 2 × 2, 1 | 61616 | 2.73 ± 0.061 | 2.75 | 0.468 ± 0.01 | 0.47 | -0.00 |
| sg13_lv_nmos | chapter | 4 × 4, 1 | 120599 | 1.36 ± 0.03 | 1.37 | 0.237 ± 0.0053 | 0.237 | -0.06 |
| sg13_lv_nmos | chapter | 8 × 8, 1 | 613641 | 0.681 ± 0.015 | 0.686 | 0.117 ± 0.0026 | 0.119 | -0.01 |
| sg13_lv_nmos | shape | 0.5 × 4, 1 | 290239 | 3.9 ± 0.087 | 3.88 | 1.25 ± 0.028 | 1.23 | +0.05 |
| sg13_lv_nmos | shape | 4 × 0.5, 1 | 997910 | 3.94 ± 0.088 | 3.9 | 0.7 ± 0.016 | 0.689 | +0.01 |
| sg13_lv_nmos | cell | 0.55 × 0.13, 1 | 974014 | 21.7 ± 0.48 | 21.2 | 2.84 ± 0.064 | 2.89 | +0.09 |
| sg13_lv_nmos | cell | 0.64 × 0.13, 1 | 399758 | 20.5 ± 0.46 | 19.7 | 2.71 ± 0.061 | 2.69 | +0.06 |
| sg13_lv_nmos | cell | 0.74 × 0.13, 1 | 395505 | 18 ± 0.4 | 18.4 | 2.47 ± 0.055 | 2.53 | +0.13 |
| sg13_lv_nmos | cell | 0.77 × 0.13, 1 | 89648 | 18 ± 0.4 | 18 | 2.49 ± 0.056 | 2.49 | +0.09 |
| sg13_lv_nmos | cell | 1.48 × 0.13, 2 | 933594 | 13.4 ± 0.3 | 13.5 | 2.1 ± 0.047 | 1.98 | +0.21 |
| sg13_lv_nmos | cell | 2.22 × 0.13, 3 | 234243 | 11 ± 0.25 | 11.4 | 1.79 ± 0.04 | 1.78 | +0.33 |
| sg13_lv_nmos | cell | 5.92 × 0.13, 8 | 631045 | 7.9 ± 0.18 | 7.97 | 1.52 ± 0.034 | 1.51 | +0.52 |
| sg13_lv_nmos | check | 0.84 × 0.13, 1 | 530848 | 17.6 ± 0.39 | 17.3 | 2.32 ± 0.052 | 2.4 | +0.17 |
| sg13_lv_nmos | check | 2.24 × 0.13, 2 | 169334 | 11.3 ± 0.25 | 11.2 | 1.76 ± 0.039 | 1.79 | +0.34 |
| sg13_lv_pmos | chapter | 0.5 × 0.5, 1 | 820760 | 6.1 ± 0.14 | 6.25 | 1.45 ± 0.033 | 1.4 | -0.00 |
| sg13_lv_pmos | chapter | 1 × 1, 1 | 949823 | 3.18 ± 0.071 | 3.12 | 0.688 ± 0.015 | 0.726 | +0.02 |
| sg13_lv_pmos | chapter | 2 × 2, 1 | 822604 | 1.6 ± 0.036 | 1.56 | 0.368 ± 0.0082 | 0.372 | -0.00 |
| sg13_lv_pmos | chapter | 4 × 4, 1 | 433643 | 0.77 ± 0.017 | 0.781 | 0.191 ± 0.0043 | 0.19 | +0.02 |
| sg13_lv_pmos | chapter | 8 × 8, 1 | 28469 | 0.387 ± 0.0087 | 0.39 | 0.0987 ± 0.0022 | 0.0959 | +0.05 |
| sg13_lv_pmos | shape | 0.5 × 4, 1 | 15498 | 2.18 ± 0.049 | 2.21 | 1.02 ± 0.023 | 1.01 | -0.02 |
| sg13_lv_pmos | shape | 4 × 0.5, 1 | 864771 | 2.13 ± 0.048 | 2.21 | 0.637 ± 0.014 | 0.626 | +0.08 |
| sg13_lv_pmos | cell | 1 × 0.13, 1 | 604918 | 8.79 ± 0.2 | 8.68 | 3.54 ± 0.079 | 3.47 | +0.03 |
| sg13_lv_pmos | cell | 1.12 × 0.13, 1 | 227590 | 8.55 ± 0.19 | 8.2 | 3.37 ± 0.075 | 3.47 | +0.03 |
| sg13_lv_pmos | cell | 3.36 × 0.13, 3 | 589482 | 4.89 ± 0.11 | 4.75 | 3.38 ± 0.076 | 3.37 | +0.14 |
| sg13_lv_pmos | cell | 8.96 × 0.13, 8 | 729262 | 2.9 ± 0.065 | 2.93 | 3.32 ± 0.074 | 3.35 | +0.14 |
| sg13_lv_pmos | check | 0.84 × 0.13, 1 | 258530 | 9.28 ± 0.21 | 9.48 | 3.49 ± 0.078 | 3.48 | +0.03 |
| sg13_lv_pmos | check | 2.24 × 0.13, 2 | 106676 | 5.71 ± 0.13 | 5.81 | 3.38 ± 0.076 | 3.39 | +0.07 |

The sg13_lv_pmos cell geometries w0p84_l0p13_ng1, w2p24_l0p13_ng2 are check geometries as well and were measured once, as checks.

## Signatures

Change of the extracted ΔVTH and Δβ/β for a step of each parameter of one device: 1 mV of `delvto`, 1 % of `factuo`, 1 nm of `w` and 1 nm of `l`.

| Device | W × L (µm), fingers | delvto: ΔVTH (mV), Δβ/β (%) | factuo | w | l |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.5 × 0.5, 1 | +1.001, +0.000 | -0.053, +0.948 | +0.014, +0.209 | -0.109, -0.157 |
| sg13_lv_nmos | 1 × 1, 1 | +1.001, +0.000 | -0.032, +0.969 | -0.001, +0.103 | -0.031, -0.090 |
| sg13_lv_nmos | 2 × 2, 1 | +1.001, +0.000 | -0.018, +0.983 | -0.004, +0.051 | -0.010, -0.048 |
| sg13_lv_nmos | 4 × 4, 1 | +1.002, +0.001 | -0.009, +0.991 | -0.004, +0.026 | -0.004, -0.024 |
| sg13_lv_nmos | 8 × 8, 1 | +1.000, -0.000 | -0.005, +0.995 | -0.003, +0.013 | -0.002, -0.012 |
| sg13_lv_nmos | 0.5 × 4, 1 | +1.001, +0.000 | -0.008, +0.992 | +0.018, +0.205 | -0.004, -0.024 |
| sg13_lv_nmos | 4 × 0.5, 1 | +1.002, +0.001 | -0.063, +0.939 | -0.004, +0.026 | -0.101, -0.164 |
| sg13_lv_nmos | 0.55 × 0.13, 1 | +1.001, +0.000 | -0.135, +0.873 | -0.013, +0.192 | -1.756, -0.455 |
| sg13_lv_nmos | 0.64 × 0.13, 1 | +1.001, +0.000 | -0.138, +0.870 | -0.014, +0.167 | -1.724, -0.455 |
| sg13_lv_nmos | 0.74 × 0.13, 1 | +1.001, +0.000 | -0.142, +0.867 | -0.013, +0.145 | -1.695, -0.456 |
| sg13_lv_nmos | 0.77 × 0.13, 1 | +1.001, +0.000 | -0.142, +0.866 | -0.013, +0.140 | -1.688, -0.456 |
| sg13_lv_nmos | 1.48 × 0.13, 2 | +1.001, +0.000 | -0.142, +0.867 | -0.007, +0.073 | -1.695, -0.456 |
| sg13_lv_nmos | 2.22 × 0.13, 3 | +1.001, +0.000 | -0.142, +0.867 | -0.004, +0.048 | -1.695, -0.456 |
| sg13_lv_nmos | 5.92 × 0.13, 8 | +1.001, +0.000 | -0.142, +0.867 | -0.002, +0.018 | -1.695, -0.456 |
| sg13_lv_nmos | 0.84 × 0.13, 1 | +1.001, +0.000 | -0.144, +0.864 | -0.013, +0.128 | -1.672, -0.458 |
| sg13_lv_nmos | 2.24 × 0.13, 2 | +1.001, +0.000 | -0.149, +0.860 | -0.005, +0.048 | -1.627, -0.464 |
| sg13_lv_pmos | 0.5 × 0.5, 1 | +1.006, -0.001 | -0.081, +0.918 | -0.015, +0.176 | -0.054, -0.181 |
| sg13_lv_pmos | 1 × 1, 1 | +1.006, -0.001 | -0.041, +0.958 | -0.000, +0.090 | -0.010, -0.096 |
| sg13_lv_pmos | 2 × 2, 1 | +1.006, -0.001 | -0.020, +0.979 | +0.001, +0.046 | -0.002, -0.049 |
| sg13_lv_pmos | 4 × 4, 1 | +1.006, -0.001 | -0.010, +0.990 | +0.000, +0.024 | -0.000, -0.025 |
| sg13_lv_pmos | 8 × 8, 1 | +1.006, -0.001 | -0.005, +0.995 | +0.000, +0.012 | +0.000, -0.013 |
| sg13_lv_pmos | 0.5 × 4, 1 | +1.006, -0.001 | -0.010, +0.989 | -0.003, +0.174 | -0.000, -0.025 |
| sg13_lv_pmos | 4 × 0.5, 1 | +1.006, -0.001 | -0.078, +0.921 | +0.000, +0.024 | -0.042, -0.185 |
| sg13_lv_pmos | 1 × 0.13, 1 | +1.006, -0.001 | -0.342, +0.673 | -0.013, +0.096 | -0.173, -1.164 |
| sg13_lv_pmos | 1.12 × 0.13, 1 | +1.006, -0.001 | -0.344, +0.672 | -0.010, +0.086 | -0.155, -1.170 |
| sg13_lv_pmos | 3.36 × 0.13, 3 | +1.006, -0.001 | -0.344, +0.672 | -0.003, +0.029 | -0.155, -1.170 |
| sg13_lv_pmos | 8.96 × 0.13, 8 | +1.006, -0.001 | -0.344, +0.672 | -0.001, +0.011 | -0.155, -1.170 |
| sg13_lv_pmos | 0.84 × 0.13, 1 | +1.006, -0.001 | -0.339, +0.676 | -0.019, +0.114 | -0.204, -1.154 |
| sg13_lv_pmos | 2.24 × 0.13, 2 | +1.006, -0.001 | -0.344, +0.672 | -0.005, +0.043 | -0.155, -1.170 |

## Pair offset

σ(VOS) of the 2 × 2 µm pairs of the chapter set, with VOS = ΔID/gm read where the pair's gm/ID falls through each value, against the law √([A_VT² + (A_β/(gm/ID))²]/(WL)) with the A_VT and A_β above. The error is the law less the pairs' value, over the pairs' value.

| Device | gm/ID (V⁻¹) | σ(VOS) (mV) | Law (mV) | Error |
|---|---|---|---|---|
| sg13_lv_nmos | 5 | 2.88 ± 0.064 | 2.94 | +2.0% |
| sg13_lv_nmos | 8 | 2.79 ± 0.062 | 2.85 | +2.3% |
| sg13_lv_nmos | 12 | 2.75 ± 0.062 | 2.82 | +2.5% |
| sg13_lv_nmos | 16 | 2.74 ± 0.061 | 2.81 | +2.6% |
| sg13_lv_nmos | 20 | 2.73 ± 0.061 | 2.81 | +2.7% |
| sg13_lv_pmos | 5 | 1.77 ± 0.04 | 1.7 | -4.1% |
| sg13_lv_pmos | 8 | 1.67 ± 0.037 | 1.6 | -3.8% |
| sg13_lv_pmos | 12 | 1.63 ± 0.036 | 1.57 | -3.8% |
| sg13_lv_pmos | 16 | 1.62 ± 0.036 | 1.56 | -3.8% |
| sg13_lv_pmos | 20 | 1.61 ± 0.036 | 1.55 | -3.7% |

## Check geometries

| Device | W × L (µm), fingers | σ(ΔVTH) error | σ(Δβ/β) error | Uncertainty of each sigma |
|---|---|---|---|---|
| sg13_lv_nmos | 0.84 × 0.13, 1 | -1.6% | +3.6% | ±2.2% |
| sg13_lv_nmos | 2.24 × 0.13, 2 | -0.2% | +1.4% | ±2.2% |
| sg13_lv_pmos | 0.84 × 0.13, 1 | +2.1% | -0.2% | ±2.2% |
| sg13_lv_pmos | 2.24 × 0.13, 2 | +1.8% | +0.4% | ±2.2% |

The errors are the predicted value less the pairs' value, over the pairs' value. The `geometry_*` rows judge the same prediction on fresh pairs under signoff's seeds, and the `offset_*` rows judge the law on fresh 2 × 2 µm pairs.
