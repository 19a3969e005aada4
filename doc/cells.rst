Cell arcs and sigma
===================

The cell step measures the delay and slew tables of sg13g2_stdcell cells and how every transistor of a
cell moves each delay and slew. From these sensitivities and the per-device mismatch constants of the
mismatch step it computes the sigma of cell_rise, cell_fall, rise_transition and fall_transition at
every table point, so that each sigma can be traced to the transistors and parameters that set it. The
step works on any single-output combinational cell of the kit named on its command line. It reads the
kit's cell netlist and Liberty, and ``build/mismatch/constants.json`` and nothing else of the mismatch
step.

Design
------

Netlists and functions
~~~~~~~~~~~~~~~~~~~~~~

The subcircuit of each cell is copied from the kit's ``sg13g2_stdcell.spice`` into
``build/netlists/CELL.spice``, and every deck of the step includes that copy. A copy that exists and is
newer than the kit file is never rewritten, so that an edit made to it after the copy reaches every
deck. The runner's cache key covers the contents of the copy.

Inputs and the output are found from the transistors: a port seen only at gates is an input, and the
port seen at a drain or source is the output. The Boolean function comes from one DC run that holds a
copy of the cell for every input vector. Every output must lie within 10 % of VDD of a rail. The
function is written as a minimal sum of products in Liberty syntax, for example ``(!A&!B&!C)`` for
sg13g2_nor3_1.

An arc state is one input pin with one assignment of the side inputs under which the output follows
that pin. States, their ``when`` and ``sdf_cond`` and their sense are derived from the cofactors of the
function. Each pin pair also gets a default arc without ``when``. At every table point and for each
output edge, the default arc takes the delay, transition and both sigmas of the state whose delay is
largest there. A pin with states of both senses is ``non_unate``.

Index
~~~~~

The slew index is the architecture's, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns. The
load index is the cell's own, read from ``index_2`` of the first ``cell_rise`` group of the cell in the
kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``, or from that group's template. Only index values are read
from the kit file, never a table value. The last load must equal the cell's ``max_capacitance``. The
index then gains points where the interpolation check below asks for them.

Delays are taken between the 50 % points of input and output, and transitions between the 20 % and 80 %
points of the output, as the kit's Liberty header defines them with a slew derate of 1.

Input edge
~~~~~~~~~~

Each table point is driven by an edge whose 20 to 80 % time equals the slew index. The step uses the
driver edge of ``jetty_sigma.edge``, the output edge of sg13g2_inv_1 driven by a 0.174 ns ramp while it
drives one sg13g2_inv_1 input and a 40 fF capacitor. The output is measured at 51 shares of its swing,
0.01, then 0.02 to 0.98 in steps of 0.02, and 0.99. The first and last crossings are written as shares
0 and 1, because the output approaches each rail exponentially and never reaches it. Rising and falling
outputs are averaged at each share, because signoff takes one waveform for both input edges. Each of
the two differs from the average by at most 0.15 of its 20 to 80 % time, at the 99 % point. The result
is normalised to its 20 to 80 % time and written as the 51 piecewise-linear points of ``edge.DRIVER``.
A test measures the edge again and requires every point to agree within 0.001 of the 20 to 80 % time.
Both signoff configurations declare the same points as ``[models] waveform``, and a test requires them
to equal ``edge.waveform()``.

The edge was chosen by measurement before the tables were built. On two-stage chains of
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_1, in which the first stage is the same cell as the second
and carries the same load, the second stage's delay in the chain is compared with the same stage alone
at the same 20 to 80 % input time and load, driven once by a straight ramp and once by the driver edge.
The first stage is driven by ramps of 0.0186, 0.3294 and 2.5074 ns, and both stages carry 0.001, 0.0648
or 0.3 pF. Both output edges of each chain are taken, 54 chains in all. The figures below come from one
run of ``edge.compare`` and ``edge.choose`` on the working tree with the present driver, in a build
folder of its own.

.. code-block:: python

   from jetty_sigma import edge, spice

   record = edge.compare(spice.Runner("/tmp/edge_build/compare", workers=8), "/tmp/edge_build/compare")
   edge.choose(record)["errors"]

.. list-table::
   :header-rows: 1

   * - Edge
     - Mean absolute error (ps)
     - Mean absolute error (%)
     - Worst error (ps)
     - Worst error (%)
   * - straight ramp
     - 40.66
     - 5.70
     - −173.2
     - −11.6
   * - driver edge
     - 22.32
     - 3.80
     - +137.4
     - +14.8

The driver edge comes closer, and ``test_fresh_comparison_picks_the_chosen_edge`` repeats the
comparison and requires the same choice. The ramp reads low at large loads, and its worst error is on
sg13g2_nand2_1 at 0.3 pF. The driver edge reads high where the driving stage itself had the 2.5074 ns
input ramp, and its worst errors are on sg13g2_inv_1 at 0.0648 and 0.3 pF. Behind the first-stage ramps
of 0.0186 and 0.3294 ns its mean error is 9 and 10 ps, against 48 and 46 ps for the ramp.

An earlier driver edge took the same inverter into four sg13g2_inv_1 inputs, measured at ten shares. Its
run of ``edge.compare`` on the same chains gave a mean absolute error of 29.71 ps and 5.38 %. It was
replaced because of the transition sensitivities it gave at slow inputs and light loads. There the
output of a cell follows its input, so the sensitivity of the output transition to a threshold shift
goes as the inverse of the input slope at the 20 % and 80 % crossings. The four loads switched between
60 % and 70 % of the driver's swing, and their Miller capacitance slowed the edge to a plateau there.
The slopes of neighbouring segments of the ten-point edge also differed by up to a factor of two. As the
crossings passed the plateau and the corners, the sensitivities changed too steeply across slew and load
for the interpolation allowance. In the cell step on sg13g2_inv_1 at a slew of 2.1963 ns, the
fall_transition sigma read 1.87 ps at 4.5 fF and 4.08 ps at 6.6 fF with that edge, and 1.98 ps and 2.42
ps with a straight ramp. With one load input the present driver keeps only a dip of less than 3 % in its
slope near 67 % of the swing, and between 10 % and 90 % of the swing the slopes of neighbouring segments
differ by at most 15 %. On the 7 × 7 index of sg13g2_inv_1 in the cell step, its worst centre stands at
5.6 interpolation allowances, against 26.6 with the four-input driver.

Other drivers were tried by runs of ``edge.compare`` on the same chains with their shapes added to
``edge.SHAPES``. None came as close as the present driver.

.. list-table::
   :header-rows: 1

   * - Driver of sg13g2_inv_1
     - Mean absolute error (ps)
     - Mean absolute error (%)
   * - four sg13g2_inv_1 inputs, 41 shares
     - 32.84
     - 5.70
   * - 10 fF capacitor alone
     - 49.97
     - 6.50
   * - one sg13g2_inv_1 input and 5 fF
     - 38.49
     - 5.42
   * - one sg13g2_inv_1 input and 10 fF
     - 37.02
     - 5.22
   * - one sg13g2_inv_1 input and 20 fF
     - 24.86
     - 4.10

Sensitivity netlists
~~~~~~~~~~~~~~~~~~~~

One netlist serves one arc state, one slew and one load. It holds a nominal copy of the cell and one
copy for each transistor and parameter, 4T + 1 copies for a cell of T transistors, on one shared time
grid. One input pulse, rising first, gives both output edges.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Perturbation
     - Step
   * - threshold
     - DC source in series with the gate of the transistor, in a copy of the subcircuit
     - 1.25 mV
   * - ``factuo``
     - ``alter`` of the PSP instance of the transistor
     - 0.25 %
   * - ``w``
     - ``alter``
     - 0.25 % of W
   * - ``l``
     - ``alter``
     - 0.5 nm

A gate source of +δ is a threshold shift of −δ for an NMOS and +δ for a PMOS, and the derivative is
stored per volt of threshold magnitude. The steps are a quarter of those of the architecture (5 mV, 1 %,
1 % of W, 2 nm). With the architecture's steps, one-sided differences read the fall transition sigma
of sg13g2_inv_1 2.0 % below central differences, twice the allowance for finite differences. The error
halves with the step, and the quarter steps leave it at 0.5 %.

The window follows a rule stated in counts. A nominal probe of every point of a state, single copies in
netlists of at most 40 points, gives each point's delays and slews. Each input edge of the sensitivity
netlist is then followed by 4 times the delay plus output slew of the output edge it causes, and the
maximum step is the faster output 20 to 80 % time over 25. The first edge starts after 10 maximum
steps, and the stop time lies a third of a step off the grid of whole and halved steps after the last
input corner, where ngspice would otherwise end on a step of about 1e-23 s and stop. A run whose output
does not cross a threshold fails the step. No result gets a default.

Crossings are read from the waveforms on a cubic through the two time points on each side. A straight
line between two points moves a crossing by a share of the step that changes as a copy's waveform
shifts, which is an error of the first order in the step on every difference between copies.

Sigma
~~~~~

At every table point the sigma of each quantity X is

.. math::

   \sigma_X^2 = \sum_i \sum_p \left(\frac{\partial X}{\partial p_i}\right)^2 \sigma_p^2(W_i, L_i)

over the transistors i and the parameters p. σ_p is the per-device value of the mismatch step's fitted
constants at the transistor's total W over all fingers and its L: a/√(WL) for ``delvto``, b/√(WL) for
``factuo``, c for ``w`` and d for ``l``. The kit draws the four parameters independently, so the sum has
no cross terms. The nominal copies give the delay and transition tables at the same points.

Interpolation check
~~~~~~~~~~~~~~~~~~~

A direct run is made at the centre of every interval pair of the index, and compared with the mean of
its four corners, which is the bilinear interpolation that OpenSTA makes there. A delay or transition
misses where it is off by more than 5 % and by more than 2 ps. A sigma misses where it is off by more
than 3 % and by more than 0.15 ps. The 0.15 ps is three tenths of the 0.5 ps floor of the ``lvf_*``
rows, as the 3 % is three tenths of their 10 %, so the allowance is the interpolation share of the
rows' own bound.

Where a centre misses, the midpoints of its four sides are run as well. A side whose midpoint misses
linear interpolation between its ends puts the miss down to that axis, and the midpoint of the interval
is added to that axis. Where no side misses, both midpoints are added. The check is then made again on
the refined index. The index is refined once, a limit by count. The report gives, for each cell, the
added points and the worst ratio of error to allowance after the last check.

Second simulations
~~~~~~~~~~~~~~~~~~

At the middle point of each cell's first state, 0.3294 ns and the fourth load of the kit's index, the
step makes three more runs. Each figure is the worst relative difference over the four quantities,
and each allowance is 1 %.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Second run
   * - one-sided against central differences
     - every step taken the other way, sigma from the mean of both derivatives
   * - series gate source against ``alter`` of ``delvto``
     - the threshold moved by ``delvto`` on the PSP instance, sigma with those threshold derivatives
   * - many copies against one copy
     - the nominal copy alone at a 1 ps maximum step

The fourth comparison, of the sigma printed from the stored sensitivity vector against a hand
calculation, is ``test_sigma_by_hand`` and ``test_stored_sigma_is_the_sum_of_its_stored_sensitivities``.

Verification
~~~~~~~~~~~~

The sigma tables are judged by the ``lvf_*`` rows of both signoff configurations. Each row has one
bench of 1000 copies of the cell in one arc state at a slew and load off every index point, one input
pulse of the driver edge, and its own load on each copy. signoff runs the bench twice, each sample
with its own seed under ``mos_tt_mismatch``, and judges the mean of the two figures. The bench's window
and maximum step follow the cell step's rule, applied to the step's nominal tables at the point and
rounded to two significant digits, so that the model and the Monte Carlo see the same pulse. The
benches are written by ``benches/make_lvf_benches.py`` from ``benches/lvf_points.csv`` and must never be
edited by hand.

The post script ``benches/lvf_error.py`` measures cell_rise, cell_fall, rise_transition and
fall_transition on every copy and takes the standard deviation of each over the copies. It reads the
model sigma from the step's sigma tables of the state by the bilinear interpolation of OpenSTA, and
prints each sigma with its ±σ/√(2N) and, last, the figure

.. math::

   \max_X \frac{|\sigma_{X,\text{model}} - \sigma_{X,\text{MC}}|}{\max(0.1\,\sigma_{X,\text{MC}},\ 0.5\ \text{ps})}

over the four quantities, whose limit is 1. A swapped transition table therefore fails a row as a
swapped delay table does.

.. list-table::
   :header-rows: 1

   * - Row
     - Configurations
     - Slew (ns)
     - Load (pF)
     - Figure, mean of 2 samples
   * - ``lvf_sg13g2_inv_1_A``
     - both
     - 0.048
     - 0.0095
     - 0.174
   * - ``lvf_sg13g2_nand2_1_A_B_1``
     - both
     - 2.03
     - 0.254
     - 0.277
   * - ``lvf_sg13g2_nor3_1_A_B_0_C_0``
     - both
     - 0.233
     - 0.049
     - 0.139
   * - ``lvf_sg13g2_nand2_1_B_A_1``
     - main
     - 1.74
     - 0.0149
     - 0.518
   * - ``lvf_sg13g2_nor3_1_B_A_0_C_0``
     - main
     - 0.52
     - 0.226
     - 0.213
   * - ``lvf_sg13g2_nor3_1_C_A_0_B_0``
     - main
     - 0.067
     - 0.0149
     - 0.128

The figures are those of ``make lib`` at commit 1b76580 from a cold cache. Across each configuration's rows the points
cover the first and last intervals of both axes. Note that ``lvf_sg13g2_nand2_1_B_A_1`` lies in the
first load interval with a slow input, the region where interpolation misses most, and reads the
largest figure.

Two faults of the CI configuration plant deliberate bugs in ``mismatch.Constants.sigma`` and rebuild
the tables from the runner's cache. With the NMOS and PMOS threshold constants exchanged,
``lvf_sg13g2_nor3_1_A_B_0_C_0`` must fail, since its falling output is set by one NMOS and its rising
output by three PMOS in series. With the pair constants used where the per-device ones belong, every
sigma is √2 too high and ``lvf_sg13g2_nand2_1_A_B_1``, whose sigmas are far above the 0.5 ps floor,
must fail.

Normal operation
----------------

The step is run as

.. code-block:: sh

   .venv/bin/jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 --out build/cells

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--cells NAME ...``
     - cells of the kit to characterise, each once
   * - ``--states CELL:KEY ...``
     - characterise only these arc states of the cells they name; a cell named in none is whole
   * - ``--out``
     - output folder, ``build/cells`` by default
   * - ``--constants``
     - folder of the mismatch step's ``constants.json``, ``build/mismatch`` by default
   * - ``--build``
     - build root of the runner's run folders and cache, ``build`` by default
   * - ``--workers``
     - number of ngspice runs at a time, the usable cores by default
   * - ``--report``
     - copy the step's report there

``make lib`` runs the step on every built cell and copies its report to ``reports/cells.md``. The step
writes a fresh folder and swaps it in, so a failed run leaves the earlier tables in place.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``CELL.npz``
     - ``slew_index`` (ns) and ``load_index`` (pF); for every state key, such as ``A.B=1``, the four
       nominal tables and the four sigma tables (ns), the sensitivity array over slew, load, quantity,
       transistor and parameter (ns per V, per unit of ``factuo``, per m of ``w`` and of ``l``) and the
       runner's cache key of every point; ``default.PIN/...`` tables of each default arc with the index
       of the state chosen at each point; ``parameter_sigmas``; and ``meta``, a JSON record of the
       function, states, transistors, edge, checks and second simulations
   * - ``summary.json``
     - the records of all cells, the transistor shares at the middle point and the groups of runs
   * - ``report.md``
     - the report, with the per-transistor tables

The report's trace tables give, for every arc state at the middle point, each transistor's W, L and
sigma of each parameter, and its share of the variance of cell_rise and cell_fall for each parameter.

Special cases
-------------

``--sensitivities-from FOLDER`` runs no simulation. It writes the sigma tables and default arcs of an
earlier build again from the sensitivity arrays stored there and the constants of now. The two
mismatch faults rebuild this way, because a changed constant moves the refinement of the index, and
the probes of a differently refined index give other windows, so a full rerun would miss the cache.

``--states`` serves the CI run, which characterises only the states that the CI configuration's
``lvf_*`` rows judge. The whole step on the three cells cost 4250 s of ngspice time in ``make lib``
at commit 1b76580, which the 45-minute CI budget on two cores cannot hold beside the other steps and
the sign-off.

The step fails with a message, and writes nothing, on a constants file that is missing or garbled, an
unknown cell, a cell or state named twice, a state that the cell does not have, an output that is not
within 10 % of a rail in the DC run, and any run whose output does not cross a threshold in its window.
