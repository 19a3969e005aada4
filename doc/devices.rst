Device tables
=============

The device step sweeps sg13_lv_nmos and sg13_lv_pmos over length, gate, drain and bulk voltage and
stores what a designer reads from a gm/ID chart: current density, the small-signal ratios and the
capacitances per micrometre of width. The tables are the first step of jetty-sigma and the reference
against which later steps check their transistor-level numbers.

Design
------

Each device is simulated at the corner ``typ_1p20V_25C`` (section ``mos_tt`` of ``cornerMOSlv.lib``,
25 °C) as one finger of 5 µm width. All values are stored per micrometre of that width. PMOS voltages
are applied with their signs reversed and every PMOS quantity is stored as a magnitude.

.. list-table:: Grid
   :header-rows: 1

   * - Axis
     - Full grid (``--grid full``)
     - CI grid (``--grid ci``)
   * - L (µm)
     - 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10
     - 0.13, 0.15
   * - VGS (V)
     - 0 to 1.2 in 25 mV steps
     - the same
   * - VDS (V)
     - 0 to 1.2 in 25 mV steps
     - the same
   * - VSB (V)
     - 0 to 0.6 in 0.1 V steps
     - 0, 0.1

One slice of the grid is one length and one bulk voltage. Each slice is simulated by three decks.

.. list-table:: Decks of one slice
   :header-rows: 1

   * - Template
     - Analysis
     - Gives
   * - ``device_dc.sp``
     - nested DC sweep of VGS and VDS with five copies of the device
     - operating-point values, gm as a central difference over VGS ± 1 mV, and the slopes at VDS = 0
   * - ``device_ac.sp``
     - one copy for each VGS, AC at 1 MHz, the drain stepped by a control loop
     - gm = Re(i_d/v_g) and Cgg = Im(i_g/v_g)/ω
   * - ``device_ramp.sp``
     - one rising and one falling gate ramp of 1 V/µs for each VDS
     - Cgg as half the difference of the two gate currents over dV/dt

The ramps pass every grid value of VGS on a breakpoint of their piecewise-linear source, so the gate
current is read at a real time point. The kit models gate tunnelling (``swigate = 1``), and the
tunnelling current is the same on both ramps at the same bias, so it cancels in the difference.

Quantities
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Definition (PSP operating-point names)
     - Unit
   * - ``ID_W``
     - ``ids`` / W
     - A/µm
   * - ``GM_W``, ``GDS_W``, ``GMB_W``
     - ``gm``, ``gds``, ``gmb`` / W
     - S/µm
   * - ``CGG_W``
     - (``cgg`` + ``cgsol`` + ``cgdol``) / W
     - F/µm
   * - ``CGS_W``
     - (``cgs`` + ``cgsol``) / W
     - F/µm
   * - ``CGD_W``
     - (``cgd`` + ``cgdol``) / W
     - F/µm
   * - ``CDD_W``
     - (``cdd`` + ``cgdol`` + ``cjd``) / W
     - F/µm
   * - ``VTH``, ``VDSAT``
     - ``vth``, ``vdss``
     - V
   * - ``ID_VDS0_W``
     - ``gds`` at VDS = 0, the slope of ID at VDS = 0
     - S/µm
   * - ``GM_VDS0_W``, ``GMB_VDS0_W``
     - the slopes of gm and gmb at VDS = 0, central differences of ``gds`` over VGS and VBS ± 1 mV
     - S/(V·µm)
   * - ``GM_DC_W``, ``GM_AC_W``, ``CGG_RAMP_W``, ``CGG_AC_W``
     - the second and third extractions of gm and Cgg
     - S/µm, F/µm
   * - ``GM_FLAG``, ``CGG_FLAG``
     - points where the three extractions disagree
     - true or false

Note that PSP reports ``ids``, ``vth`` and ``vdss`` of a PMOS as positive magnitudes already, while its
terminal currents keep their signs. The PMOS test compares the tables with a PMOS deck written in
negative voltages, which catches a sign error in either.

Cdd includes the gate-drain overlap and the drain junction, so that it equals the AC drain
capacitance. At the reference device of ``reports/devices.md`` the two agree within 0.2 %, and
``test_reference_device_three_ways`` holds them within 0.5 % on the CI tables.

Three-way agreement
-------------------

gm and Cgg are extracted three ways at every point of the grid. A point is flagged when two methods
differ by more than 0.5 % of the larger value plus a floor of 10⁻³ of the largest value of that
quantity in its L and VSB slice. The flagged points are listed in the step's report with all three
values. The report also prints the reference device of the Small-Signal Models chapter
(W/L = 5/0.5 µm, ID = 50 µA, VDS = 0.6 V) with gm, gds, gmb, Cgg and Cgd three ways beside the
chapter's Table 5.2, at 25 °C and, for a like-for-like comparison, at ngspice's default of 27 °C.

Files
-----

The step writes its folder whole or not at all. All results are written into a staging folder
beside the output, which replaces the output only when every deck has passed.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``sg13_lv_nmos.npz``, ``sg13_lv_pmos.npz``
     - axes ``L``, ``VGS``, ``VDS``, ``VSB`` and every quantity above, in arrays indexed
       [L, VGS, VDS, VSB] (the slopes at VDS = 0 are indexed [L, VGS, VSB]), with ``INFO``
   * - ``sg13_lv_nmos.mat``, ``sg13_lv_pmos.mat``
     - one structure named after the device, in the layout that pygmid's ``Lookup`` reads:
       ``ID``, ``GM``, ``GDS``, ``GMB``, ``CGG``, ``CGS``, ``CGD``, ``CDD``, ``VT``, ``VDSAT`` for the
       5 µm device, with ``W`` = 5 and ``L`` in µm, so that ``ID_W`` and ``CGG_W`` come out per µm
   * - ``reference.json``
     - the reference device three ways, at 25 °C and 27 °C
   * - ``unseen.json``
     - error statistics of the lookup at random points off the grid
   * - ``report.md``
     - the step's report; ``make lib`` copies it to ``reports/devices.md``

Lookup
------

``jetty_sigma.lookup.Table`` reads a table and interpolates any quantity, or the ratios ``GM_ID``,
``GM_GDS``, ``GMB_GM`` and ``GM_CGG``, at a point of L, VGS, VDS and VSB inside the grid. A point
outside the grid is refused, and a ratio at VDS = 0 is refused because it is undefined there.

.. list-table:: Interpolation
   :header-rows: 1

   * - Axis
     - Method
   * - L
     - monotone cubic in log L through up to four neighbouring lengths, each read at equal
       overdrive VGS − VTH
   * - VGS, VDS
     - monotone cubic (Fritsch and Carlson, with SciPy's end rule) through up to four neighbouring
       points
   * - VSB
     - linear

ID, gm, gmb, gds and the capacitances are interpolated as logarithms where all the points used are
positive. ID, gm and gmb are interpolated as q/VDS below 0.1 V, with the stored slope at VDS = 0,
because they are zero at VDS = 0 and nearly proportional to VDS just above. A ratio is the ratio of
the two interpolated quantities.

The method differs from the plain multilinear interpolation that the jetty-sigma architecture gives
under "Step 1: device tables", for three reasons. Along L the threshold rolls off at short lengths, so
near-threshold currents of two neighbouring lengths agree far better at equal overdrive than at equal
VGS. Per-width capacitances grow nearly in proportion to L, which a logarithm follows in log L and a
plain value does not. Along VGS and VDS, gds of long devices in weak inversion and Cgd at the
drain-voltage knee of long devices bend within one 25 mV step. Each measure was added when a map of
random off-grid points showed the plainer method past the 5 % limit in that region. The map that the
step runs is printed in its report.

Verification
------------

The signoff configurations hold one ``table_*`` row for each device. Its bench is a deck of fresh
operating points at fixed device points that lie off the grid in every axis, including VDS of 12.5
and 37.5 mV. The bench's post script, ``benches/table_error.py``, reads the points back from the deck
that ran, looks them up in the table and prints the worst error over ID/W, gm/ID, gm/gds, Cgg/W,
Cgd/W and Cdd/W in percent. The limit is 5 %.

.. list-table:: Table rows
   :header-rows: 1

   * - Configuration
     - Benches
     - Points
   * - ``sg13g2_sigma_ci``
     - ``benches/table_nmos_ci.sp``, ``benches/table_pmos_ci.sp``
     - 12 for each device, at L of 0.135 to 0.145 µm and VSB of 0.025 to 0.075 V, inside the CI grid
   * - ``sg13g2_sigma``
     - ``benches/table_nmos.sp``, ``benches/table_pmos.sp``
     - 24 for each device, spread over the whole grid

The bench decks are written by ``benches/make_table_benches.py`` from ``benches/table_points.csv``.

The step's own report adds a map of random points off the grid (1000 for each device on the full
grid, 200 on the CI grid) with the median, 95th percentile and largest error of each quantity.

Limits of the tables
--------------------

The tables describe devices made of 5 µm fingers. The kit's model depends on the finger width, so a
single 10 µm finger carries 19 % more current per µm than the tables give. A device of two 5 µm
fingers carries the same current per µm, but its overlap capacitances grow by less than its width
and its two fingers share one drain junction, so its Cgg per µm is 12 % lower and its Cdd per µm 26 %
lower. These figures are operating points of an sg13_lv_nmos at L = 0.13 µm, VGS = VDS = 0.6 V and
VSB = 0.1 V, the point of ``test_ten_micron_device_per_micron``, whose two cases of fingers are strict
expected failures. Both limits are listed in ``signoff/pending`` with their figures to a tenth of a
per cent. ``test_finger_figures_are_those_measured`` in ``tests/test_devices.py`` runs the same two
decks and requires every figure of this section and of those two rows to equal the deviation from the
tables rounded to the digits it is written with.

Errors
------

The step stops with a message and leaves its output folder as it was when the PDK is missing from
``$PDK_ROOT/ihp-sg13g2``, when ngspice is not on the path, or when any deck fails. A failed deck is
kept with its log under ``build/failed/`` and the message names it. The bench's post script stops
without a figure when its table is missing or unreadable, so the row fails.
