Mismatch constants
==================

The mismatch step fits the random mismatch of sg13_lv_nmos and sg13_lv_pmos from pairs of devices
simulated under the kit's mismatch models. For each device type it writes four constants in the basis in
which the kit itself draws mismatch, from which the cell step will set the sigma of every transistor of
a cell. Beside these, the step reports the Pelgrom constants A_VT and A_β as the Noise and Mismatch
chapter, section 13.6, extracts them, and checks the chapter's offset law of section 13.7.

Design
------

The section ``mos_tt_mismatch`` of ``cornerMOSlv.lib`` draws four random numbers for every instance
whose ``mm_ok`` is 1 and passes them to the PSP instance inside the kit's subcircuit. Their sigmas are
``.param`` lines of the kit's ``sg13g2_moslv_mismatch.lib``. The step fits one constant for each of
them.

.. list-table:: Random parameters of the kit
   :header-rows: 1

   * - PSP parameter
     - Kit constant
     - Sigma of one device
     - Constant of the step
   * - ``delvto``, threshold shift
     - ``sg13g2_lv_nmos_delvto_mm``, ``sg13g2_lv_pmos_delvto_mm``
     - a/√(WL)
     - a
   * - ``factuo``, mobility factor
     - ``sg13g2_lv_nmos_factuo_mm``, ``sg13g2_lv_pmos_factuo_mm``
     - b/√(WL)
     - b
   * - ``w``, drawn width
     - ``sg13g2_lv_nmos_dw_mm``, ``sg13g2_lv_pmos_dw_mm``
     - c
     - c
   * - ``l``, drawn length
     - ``sg13g2_lv_nmos_dl_mm``, ``sg13g2_lv_pmos_dl_mm``
     - d
     - d

W is the total width over all fingers and L the length, both in µm. The kit applies the width draw to
the total width as well.

The chapter's extraction reduces each pair to two numbers, ΔVTH and Δβ/β, by a straight-line fit of
ΔID/ID against gm/ID. Each of the kit's four draws moves both of them. A length draw on a short device
is seen as a threshold shift and a change of current factor together, whose effects on a delay partly
cancel, and a factuo draw on a short PMOS is seen as a smaller Δβ/β than its own size. Two independent
sigmas of ΔVTH and Δβ/β, mapped back onto delvto and factuo, therefore misstate the sigma of a cell. The
design review records this as finding 1.

The step therefore works in the model's own basis. At every geometry it measures how one unit of each
parameter moves the extracted ΔVTH and Δβ/β, which is the signature of that parameter. It then fits a,
b, c and d so that the signatures, weighted by the variances of the four draws, reproduce the covariance
of ΔVTH and Δβ/β that the pairs show. The cell step will move delvto, factuo, w and l with these
constants, as the kit does.

The chapter's method is kept for comparison. A_VT and A_β are fitted on the chapter's square devices and
printed beside the chapter's Table 13.3, and the offset of square pairs is compared with the chapter's
law. Neither comparison feeds the cell step.

Geometries
----------

Each device type is measured at the geometries of four sets. Every device is a single instance with
m = 1, and W is its total width.

.. list-table:: Geometry sets
   :header-rows: 1

   * - Set
     - W × L (µm)
     - Fingers
     - Use
   * - chapter
     - 0.5 × 0.5, 1 × 1, 2 × 2, 4 × 4, 8 × 8
     - 1
     - fit, A_VT and A_β, pair offset
   * - shape
     - 0.5 × 4, 4 × 0.5
     - 1
     - fit
   * - cell
     - every W and L of a transistor of the seven cells, with its finger count
     - as drawn
     - fit
   * - check
     - 0.84 × 0.13, 2.24 × 0.13
     - 1, 2
     - prediction only, never in a fit

The chapter set is the one of section 13.6. The shape set is the project's addition to the sets that the
jetty-sigma architecture gives under "Step 2: mismatch constants". On a square, a factuo draw and a w
draw both give a Δβ/β whose variance goes as 1/W², so no number of squares can separate the two
constants. A narrow, long device and a wide, short one weigh them differently.

The cell set is read from the kit's ``sg13g2_stdcell.spice`` for sg13g2_a221oi_1, sg13g2_mux2_2,
sg13g2_xnor2_1, sg13g2_nor3_1, sg13g2_buf_8, sg13g2_inv_1 and sg13g2_nand2_1. Each distinct combination
of total width, length and finger count is one geometry. A cell geometry that equals a check geometry is
measured once, as a check geometry, so that the check stays a prediction. Such a geometry is then not
part of the fit. The step's report lists every geometry with its set and names the cell geometries that
were measured as checks.

A geometry is named ``w<W>_l<L>_ng<fingers>`` with the decimal point written as ``p``, for example
``w2p24_l0p13_ng2``. Deck names, array keys and the ``geometry_*`` row names use this name.

Decks
-----

Two decks are run for each geometry of each device type, both filled from templates in
``jetty_sigma/decks/``. Both sweep the common gate from 0.1 to 1.2 V in 10 mV steps with the drain at
0.6 V and source and bulk at ground, at the 25 °C of ``typ_1p20V_25C``. PMOS voltages are applied with
their signs reversed and PMOS currents are read as magnitudes.

.. list-table:: Decks of one geometry
   :header-rows: 1

   * - Template
     - Models
     - Circuit
     - Writes
   * - ``mismatch_pairs.sp``
     - ``mos_tt_mismatch``, with a fixed ``.option seed``
     - 1000 pairs, each a subcircuit of two ammeters and two devices with ``mm_ok=1`` under a common
       gate and drain
     - ``pairs.txt``, the gate voltage and both drain currents of every pair
   * - ``mismatch_signature.sp``
     - ``mos_tt``
     - eight copies of one device, two for each parameter, with that parameter of the PSP instance
       moved up in one copy and down in the other by ``alter``
     - ``signature.txt``, the gate voltage and the drain current of each copy

The seed of a pairs deck is 1000 plus the CRC-32 of ``<device>/<geometry name>`` modulo 10⁶. Each
geometry therefore draws its own numbers, and a rerun draws the same ones. The report prints the seed of
every geometry. All pairs of a geometry sit in one netlist, so they share one model load and one sweep.
The decks are run through ``jetty_sigma.spice``, which caches every result, so a rerun with unchanged
decks and kit files takes its results from the cache.

Extraction
----------

Each pair is reduced to ΔVTH and Δβ/β by Eq. (13.12) of the chapter,

   ΔID/ID = Δβ/β − (gm/ID)·ΔVTH.

ID is the mean of the two drain currents and gm its derivative over the gate voltage, taken by central
differences on the sweep and by one-sided differences at its ends. ΔID is the current of the first
device less that of the second. A straight line is fitted by least squares to ΔID/ID against gm/ID over
the points with 3 < gm/ID < 8 V⁻¹. The intercept is Δβ/β and the slope is −ΔVTH.

The spread at a geometry is the sample standard deviation of ΔVTH and of Δβ/β over its N pairs and their
covariance, all with N − 1 in the denominator. Every sigma is given with its sampling uncertainty
σ/√(2N), which is 2.2 % of σ for 1000 pairs.

Signatures
----------

The signature s_p of parameter p is the change of the extracted (ΔVTH, Δβ/β) for one unit of p on one
device. The up copy and the down copy of p are passed through the extraction as one pair, the up copy
first, and the result is divided by twice the step. Terms of even order in the step cancel in this
central difference, and gm/ID is taken on the mean of the two moved copies, which differs from the
nominal device only to second order.

.. list-table:: Steps of the signature runs
   :header-rows: 1

   * - Parameter
     - Step, each way
     - Signature per
   * - ``delvto``
     - 5 mV
     - V
   * - ``factuo``
     - 0.01 about its nominal 1
     - unit of factuo
   * - ``w``
     - 1 % of the total width
     - m
   * - ``l``
     - 2 nm
     - m

The report prints each signature scaled to 1 mV of delvto, 1 % of factuo and 1 nm of w and of l.

Fit
---

For each device type the step fits the variances of one device, θ = (a², b², c², d²). At a geometry of
total width W and length L in µm, the covariance of (ΔVTH, Δβ/β) of a pair is

   C = 2 Σ_p k_p θ_p s_p s_pᵀ,

with k_p = 1/(WL) for delvto and factuo and k_p = 1 for w and l. The factor 2 counts the two devices of
a pair.

Every geometry of the chapter, shape and cell sets gives three observables, the variance of ΔVTH, the
variance of Δβ/β and their covariance. Each is weighted by the reciprocal of its standard error, which
is √(2/(N − 1))·σ² for a variance and √((σ²(ΔVTH)·σ²(Δβ/β) + cov²)/(N − 1)) for the covariance. θ is
found by non-negative least squares (``scipy.optimize.nnls``) on the weighted system with its columns
normalised, so that no variance comes out negative. The per-device constants are the square roots of θ
and the pair constants are √2 times those. The step stops when a parameter has a signature of zero at
every fitted geometry, because its constant would then be undefined.

The report prints χ² of each fit with its degrees of freedom, which are three for each fitted geometry
less four. A χ² close to the degrees of freedom shows that the four constants describe all fitted
geometries within their sampling error.

The uncertainty of each constant is the standard deviation of 200 refits. In each refit the pairs of
every fitted geometry are drawn again with replacement, from a generator seeded with 1306. The
signatures are held fixed, so their finite-difference error is not part of the uncertainty.

Chapter constants
-----------------

A_VT and A_β are the slopes of σ(ΔVTH) and σ(Δβ/β) against 1/√(WL) through the origin on the chapter
set, following Eq. (13.11) of the chapter. They are pair constants. Their uncertainties are carried from
the σ/√(2N) of each point. The report prints them beside √2 times the kit's delvto and factuo constants
and beside the chapter's Table 13.3. Note that Table 13.3 was extracted at 27 °C while the step runs at
25 °C. These comparisons gate nothing.

A_β includes the share of the w and l draws in Δβ/β, so it is not √2·b and must not be used as the
factuo constant. The cell step will read a, b, c and d only.

Pair offset
-----------

The chapter's Eq. (13.13) gives the offset of a pair as

   σ²(VOS) = [A_VT² + (A_β/(gm/ID))²]/(WL).

The step checks this law on the 2 × 2 µm pairs of the chapter set, the offset geometry, with the A_VT
and A_β of the chapter set. VOS of a pair is ΔID/gm, read where the pair's gm/ID falls through 5, 8, 12,
16 and 20 V⁻¹ on the strong-inversion side of its peak, linear between sweep points. The report prints
σ(VOS) with its uncertainty beside the law at each value.

Files
-----

The step writes ``build/mismatch`` whole or not at all. All files are written into
``build/mismatch.partial`` and the constants file is read back and checked. Only then is the old output
moved aside to ``build/mismatch.old``, the staging folder renamed into its place, and the old output
removed.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``constants.json``
     - the fitted constants, the chapter constants, every geometry's spread, signature and prediction,
       the offset check and the run's settings
   * - ``pairs.npz``
     - arrays ``<device>/<geometry name>/vth`` (ΔVTH in V) and ``<device>/<geometry name>/beta``
       (Δβ/β as a fraction), one value for each pair in deck order
   * - ``report.md``
     - the step's report, which ``make lib`` copies to ``reports/mismatch.md``

.. list-table:: Top level of ``constants.json``
   :header-rows: 1

   * - Key
     - Contents
     - Unit
   * - ``written_by``
     - the program that wrote the file
     -
   * - ``corner``, ``section``, ``temp_c``
     - corner, model section of the pairs decks and temperature
     - °C
   * - ``drain_v``, ``gate_v``
     - drain voltage, and start, stop and step of the gate sweep, as magnitudes
     - V
   * - ``window_gm_id``
     - bounds of the extraction window
     - V⁻¹
   * - ``pairs``, ``steps``
     - pairs at each geometry, and the one-sided steps of the signature runs
     - V for ``delvto``, a fraction for ``factuo`` and ``w``, m for ``l``
   * - ``model_file_per_device``
     - the kit's four constants for each device type, under the constant keys below
     -
   * - ``devices``
     - one block for each device type
     -
   * - ``run``
     - wall time, summed ngspice time, decks simulated and taken from the cache, workers, cores,
       command and commit
     - s

.. list-table:: Block of one device type
   :header-rows: 1

   * - Key
     - Contents
   * - ``per_device``, ``per_device_uncertainty``
     - a, b, c and d of one device and their uncertainties, under the constant keys below
   * - ``pair``, ``pair_uncertainty``
     - √2 times the same
   * - ``pelgrom_pair``
     - ``a_vt_v_um`` and ``a_beta_um`` with ``a_vt_v_um_uncertainty`` and ``a_beta_um_uncertainty``,
       in V·µm and µm
   * - ``fit``
     - ``geometries`` (names of the fitted geometries), ``chi2`` and ``degrees_of_freedom``
   * - ``geometries``
     - one record for each measured geometry
   * - ``cells_measured_as_check``
     - names of the cell geometries that were measured as check geometries
   * - ``offset``
     - ``geometry``, ``pairs``, ``gm_id`` in V⁻¹, and ``sigma_v`` and ``law_v`` in V at each gm/ID

.. list-table:: Constant keys
   :header-rows: 1

   * - Key
     - Constant
     - Unit
   * - ``delvto_v_um``
     - a
     - V·µm
   * - ``factuo_um``
     - b
     - µm (a fraction times µm)
   * - ``w_m``
     - c
     - m
   * - ``l_m``
     - d
     - m

.. list-table:: Record of one geometry
   :header-rows: 1

   * - Key
     - Contents
     - Unit
   * - ``name``, ``role``
     - geometry name and set
     -
   * - ``width_um``, ``length_um``, ``fingers``
     - total width, length and finger count
     - µm
   * - ``seed``, ``pairs``
     - seed of the pairs deck and number of pairs
     -
   * - ``sigma_vth_v``, ``sigma_beta``, ``covariance``
     - measured spread of the pairs
     - V, 1, V
   * - ``predicted``
     - the same three keys from the fitted constants and the signatures
     - V, 1, V
   * - ``signature``
     - for each parameter, ΔVTH and Δβ/β per unit of the parameter
     - V and 1, per V of ``delvto``, per unit of ``factuo``, per m of ``w`` and ``l``

Later steps read the file through ``jetty_sigma.mismatch.Constants``. ``Constants.load`` refuses a file
that lacks a block or key, holds a negative or non-finite constant, or whose pair value differs from √2
times the per-device value by more than 10⁻¹² of itself.

.. list-table:: Reading the constants
   :header-rows: 1

   * - Method
     - Returns
   * - ``per_device(device)``, ``pair(device)``
     - the four constants under the constant keys
   * - ``sigma(device, parameter, width_um, length_um)``
     - the per-device sigma of ``delvto``, ``factuo``, ``w`` or ``l`` of a transistor of total width W
       and length L
   * - ``pelgrom(device)``
     - A_VT and A_β of the pair
   * - ``predict(geometry)``
     - σ(ΔVTH) and σ(Δβ/β) of pairs at a geometry whose signature the step measured

Command line
------------

The step is run as ``jetty-sigma mismatch``.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--out``
     - ``build/mismatch``
     - output folder
   * - ``--build``
     - ``build``
     - root of the run folders, the cache and ``failed/``
   * - ``--workers``
     - the cores the process may use
     - parallel ngspice runs, one thread each
   * - ``--report``
     - none
     - copy the step's report to this file

The step prints about twenty progress lines, then one line for each device type with its per-device
constants, and last the total time. ``make lib`` runs it with ``--report reports/mismatch.md``. ``make
check`` runs it into ``build/mismatch`` before the tests, because the mismatch rows of the CI
configuration read that folder.

Verification
------------

Both signoff configurations hold the same six mismatch rows on the same benches, and their post scripts
read the constants in ``build/mismatch``.

.. list-table:: Mismatch rows
   :header-rows: 1

   * - Rows
     - Bench decks
     - Post script
     - Figure
   * - ``offset_nmos``, ``offset_pmos``
     - ``benches/offset_nmos.sp``, ``benches/offset_pmos.sp``, pairs of the offset geometry
     - ``benches/offset_error.py``
     - ``offset_error_pct``, the magnitude of the error of the law against σ(VOS) of the pairs at
       the gm/ID where it is largest
   * - ``geometry_nmos_<name>``, ``geometry_pmos_<name>``, one for each check geometry
     - ``benches/geometry_nmos.sp``, ``benches/geometry_pmos.sp``, pairs of both check geometries
     - ``benches/geometry_error.py``
     - ``error_<name>_pct``, the larger magnitude of the σ(ΔVTH) and σ(Δβ/β) errors of the
       prediction

Every row has ``samples = 2`` and ``statistic = "mean"`` and holds its figure below 10 %. signoff loads
the mismatch models only for rows with two or more samples, and it supplies the models, the temperature
and each sample's seed, so the bench decks carry none of these. Each sample is one run of a bench deck
with as many pairs at each geometry as the step's decks. The judged figure is the mean of two samples,
and the sampling uncertainty of that mean is about 1.6 %. The figure is a magnitude, so that two
samples whose errors have opposite signs cannot cancel in the mean. The error stream of each post
script keeps the sign.

Each post script prints ``sample_seed`` first. The offset script then prints ``pairs`` and, for each
gm/ID, ``sigma_vos_mv_gmid<value>``, ``sigma_vos_uncertainty_mv_gmid<value>`` and
``law_mv_gmid<value>``. The geometry script prints, for each check geometry, ``pairs_<name>``,
``sigma_vth_mv_<name>``, ``sigma_vth_uncertainty_mv_<name>``, ``predicted_sigma_vth_mv_<name>`` and the
same three for ``sigma_beta_pct``, and then the figure. The uncertainties are σ/√(2N). Both scripts also
write their errors, the number of pairs and the seed to the error stream, one line for each figure.

Both figures are the model's value less the pairs' value, over the pairs' value, so each is positive
when the law or the prediction is larger than the spread of the fresh pairs.

Bench decks
-----------

The four bench decks are written by ``benches/make_mismatch_benches.py`` with the function that writes
the step's pairs decks, under a header that leaves the models and the seed to signoff. They must never
be edited by hand. The generator is rerun with ``.venv/bin/python
benches/make_mismatch_benches.py`` after any change of the pair count, the offset geometry, the check
geometries or the pairs template. A new check geometry also needs its own ``geometry_*`` row in both
configurations, named after the geometry.

The post scripts read the geometries back from the deck that ran. Each pair subcircuit must hold two
ammeters and two devices drawn alike, its name must match its devices, and its instances must be
numbered from 0 without a gap. The offset script also refuses a deck that holds anything but the pairs
of the offset geometry.

Errors
------

The step stops with a message that begins with ``jetty-sigma: error:`` and exits with status 1. A failed
step leaves ``build/mismatch`` as it was, so the earlier constants stay in place. A post script stops
with its message and a non-zero status and prints no figure, so its row fails.

.. list-table::
   :header-rows: 1

   * - Condition
     - Stops
   * - a pair has fewer than two points in the gm/ID window, or its points there do not spread
     - the step or the post script, naming the deck and the pair
   * - ``pairs.txt`` or ``signature.txt`` lacks a column, its gate sweep differs from the decks', or a
       current is zero or of the wrong sign for the device
     - the step or the post script, naming the deck
   * - a pair's gm/ID never falls through one of the offset values
     - the step or the offset script
   * - the constants file is missing, is not JSON, or fails the checks of ``Constants.load``
     - the step before it replaces its folder, or the post script, naming the file
   * - a check geometry has no record in the constants file
     - the geometry script
   * - a bench deck is not in the generator's form
     - the post script
   * - ``SIGNOFF_SEED`` is not set or is not a whole number, so the run drew no known mismatch
     - the post script
   * - a cell transistor has m other than 1, or a parameter has a signature of zero at every fitted
       geometry
     - the step
   * - the kit's mismatch file lacks one of the eight constants
     - the step
   * - the PDK or ngspice is missing, or a deck fails
     - the step, which keeps a failed deck with its log under ``build/failed/``
