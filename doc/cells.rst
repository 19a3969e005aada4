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

Such a copy is characterised as it stands, and the step records whether it still holds the kit's text.
Below its title comment, the copy is compared line by line with the cell's subcircuit in the kit file,
trailing blanks ignored, and the result is stored as ``netlist`` in the cell's meta record and as the
array ``netlist_copy_equal``. The section Netlist copies of the step's report gives each copy's path,
whether it equals the kit's text and its first differing line, and says for each cell whose copy
differs that its tables come from an edited netlist copy. ``make check`` runs
``python -m jetty_sigma.netlists --check`` on the CI cells after the cell step, and the build checks of
``make lib`` and ``make check`` fail on tables from an edited copy.

Inputs and the output are found from the transistors: a port seen only at gates is an input, and the
port seen at a drain or source is the output. The Boolean function comes from one DC run that holds a
copy of the cell for every input vector. Every output must lie within 10 % of VDD of a rail. The
function is written as a minimal sum of products in Liberty syntax, for example ``(!A&!B&!C)`` for
sg13g2_nor3_1.

An arc state is one input pin with one assignment of the side inputs under which the output follows
that pin. States, their ``when`` and ``sdf_cond`` and their sense are derived from the cofactors of the
function. Each pin pair also gets a default arc without ``when``, described under Default arcs below.
A pin with states of both senses is ``non_unate``.

Index
~~~~~

The slew index is the architecture's, 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns. The
load index is the cell's own, read from ``index_2`` of the first ``cell_rise`` group of the cell in the
kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``, or from that group's template. Only index values are read
from the kit file, never a table value. The last load must equal the cell's ``max_capacitance``. Each
index of the step starts from these two axes and gains points where its check below asks for them.

Delays are taken between the 50 % points of input and output, and transitions between the 20 % and 80 %
points of the output, as the kit's Liberty header defines them with a slew derate of 1.

Built cells
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Arc states
     - Kit load index (pF)
     - Copies of a whole sensitivity netlist
   * - sg13g2_inv_1
     - 2
     - 1
     - 0.001 to 0.3
     - 9
   * - sg13g2_nand2_1
     - 4
     - 2
     - 0.001 to 0.3
     - 17
   * - sg13g2_nor3_1
     - 6
     - 3
     - 0.001 to 0.3
     - 25
   * - sg13g2_buf_8
     - 4
     - 1
     - 0.001 to 2.4
     - 17
   * - sg13g2_mux2_2
     - 12
     - 6
     - 0.001 to 0.6
     - 49
   * - sg13g2_xnor2_1
     - 10
     - 4
     - 0.001 to 0.3
     - 41
   * - sg13g2_a221oi_1
     - 10
     - 21
     - 0.001 to 0.3
     - 41

The devices of sg13g2_buf_8 have several fingers. XN0 and XP0 of the first stage have 3, and XN1 and
XP1 of the output stage 8, with a total W of 5.92 µm for XN1 and 8.96 µm for XP1. The kit's mismatch
section draws one value of each parameter for the whole instance, so each device takes the sigma of its
total W. ``tests/test_fingers.py`` holds this against a second simulation of XN1 and of XP1, each
alone. 1000 copies of the device under ``mos_tt_mismatch``, with seed 7 and on one thread, give
σ(ln ID) at VGS = VDS = 0.6 V. It must agree within three standard errors of the sample sigma, 6.7 %,
with the σ(ln ID) that the fitted constants at the total W and the device's own derivatives predict.
The prediction from the constants at the W of one finger must lie more than three times that
allowance, 20.1 %, from both. The test asserts these relations and no value of either sigma.

sg13g2_mux2_2 has two states for each of A0, A1 and S. Each data pin is positive unate. S is
positive unate with A0 = 0 and A1 = 1 and negative unate with A0 = 1 and A1 = 0, so its pin pair is
``non_unate``, and its default arc holds the larger of the two states' values at each point.

sg13g2_xnor2_1 has two states for each of its inputs. Each input is positive unate when the other is
high and negative unate when it is low, so both pin pairs are ``non_unate``.

sg13g2_a221oi_1 computes ``!((A1&A2)|(B1&B2)|C1)`` and has 21 states, all negative unate. A1, A2, B1 and
B2 each have three, the other input of its own pair high and the other pair not both high. C1 has nine,
one for each pair of the three values of A1 and A2 and the three of B1 and B2 that do not hold the output
low, so its default arc holds the largest value over nine states at each point.

Input edge
~~~~~~~~~~

Each table point is driven by an edge whose 20 to 80 % time equals the slew index. The step uses the
driver edge of ``jetty_sigma.edge``, the output edge of sg13g2_inv_1 driven by a 0.174 ns ramp while it
drives one sg13g2_inv_1 input and a 40 fF capacitor. The output is measured at 51 shares of its swing,
0.01, then 0.02 to 0.98 in steps of 0.02, and 0.99. The first and last crossings are written as shares
0 and 1, because the output approaches each rail exponentially and never reaches it. Rising and falling
outputs are averaged at each share, because signoff takes one waveform for both input edges. The result
is normalised to its 20 to 80 % time and written as the 51 piecewise-linear points of ``edge.DRIVER``.
``test_driver_constant_matches_its_measurement`` measures the edge again and requires every point to
agree within 0.001 of the 20 to 80 % time. Both signoff configurations declare the same points as
``[models] waveform``, and a test requires them to equal ``edge.waveform()``.

The edge is chosen by measurement before the tables are built. On two-stage chains of
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_1, in which the first stage is the same cell as the second
and carries the same load, the second stage's delay in the chain is compared with the same stage alone
at the same 20 to 80 % input time and load, driven once by a straight ramp and once by the driver edge.
The first stage is driven by ramps of 0.0186, 0.3294 and 2.5074 ns, and both stages carry 0.001, 0.0648
or 0.3 pF. Both output edges of each chain are taken, 54 chains in all. ``edge.compare`` runs the
chains and ``edge.choose`` takes the edge of the smaller mean absolute error over them.

.. code-block:: python

   from jetty_sigma import edge, spice

   record = edge.compare(spice.Runner("/tmp/edge_build/compare", workers=8), "/tmp/edge_build/compare")
   edge.choose(record)["errors"]

The driver edge is the one chosen, and ``test_fresh_comparison_picks_the_chosen_edge`` repeats the
comparison on every chain and requires the same choice.

An earlier driver edge took the same inverter into four sg13g2_inv_1 inputs, measured at ten shares. It
was replaced because of the transition sensitivities it gave at slow inputs and light loads. There the
output of a cell follows its input, so the sensitivity of the output transition to a threshold shift
goes as the inverse of the input slope at the 20 % and 80 % crossings. The four loads switched partway
through the driver's swing, and their Miller capacitance slowed the edge to a plateau there. As the
crossings passed the plateau and the corners of the ten-point edge, the sensitivities changed too
steeply across slew and load for the interpolation allowance. Other drivers can be compared on the same
chains by adding their shapes to ``edge.SHAPES`` and running ``edge.compare``.

Settled edges and windows
~~~~~~~~~~~~~~~~~~~~~~~~~

Every measured edge starts from a settled cell. Each input edge has a source of its own, which holds
the input at its starting level from time zero and then follows the input edge. ngspice solves the DC
operating point of the cell at that level first, so the inner nodes of a stack start where a user's
circuit leaves them after any length of time. A rising and a falling input never share a copy of the
cell.

An earlier form of the step drove one copy with a pulse, rising first, and took the second output edge
after a window of four times the delay plus slew of the first. The second edge then depended on how
long the first had been left to settle. The inner nodes of a PMOS stack float while the stack is off
and drain by leakage, so no window of a pulse is long enough.

The window follows a rule stated in counts. The input edge starts after 10 maximum steps. The window
ends 1.25 times the delay plus output slew of the edge after the input's 50 % point, and the maximum
step is the output's 20 to 80 % time over 25. A run of both input edges takes the larger window and the
smaller step. The delay and slew that size a window come from a nominal probe on the kit's index, and
from the nominal copies of runs already made elsewhere, read between their points. The stop time lies a
third of a step off the grid of whole and halved steps after the last input corner before it, where
ngspice would otherwise end on a step too small for it and stop. A run whose output does not cross a
threshold fails the step. No result gets a default.

A second simulation holds the rule at the smallest and the middle point of every state, against the
same runs with the lead and the time after the input's 50 % point three times as long. The nominal
values must agree within 0.2 % and the sigma within 1 %.

The output's last crossing, at 80 % of a rising or 20 % of a falling swing, comes within the window,
and nothing after it is read. Until commit a8f4993 the window ended 2 times the delay and slew after the
input's 50 % point. The shorter window was held against it on
sg13g2_nor3_1 A.B=0.C=0 at the slowest slew and lightest load, where the output follows the input and
crosses last, and at the fastest slew and largest load, where the delay is largest against the slew.
``test_window_against_the_longer_window`` requires the nominal values to agree within 1e-6 and every
sigma within 0.1 %. The ``lvf_*`` benches keep the window of 2 delays and slews, because each of their
mismatched copies must have settled at its end.

Sensitivity netlists
~~~~~~~~~~~~~~~~~~~~

A sensitivity netlist serves one arc state and one input edge. It holds a nominal copy of the cell and
one copy for each transistor and parameter, 4T + 1 copies for a cell of T transistors, on one shared
time grid. The copies of the transistors that the side inputs hold off are left out, as described
under Transistors held off below.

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
1 % of W, 2 nm). The error of one-sided differences halves with the step, and at the quarter steps
the second simulations of ``reports/cells.md`` read the sigma 0.28 % to 0.34 % below central
differences over the seven cells, within the 1 % allowance for finite differences.

Transistors held off
^^^^^^^^^^^^^^^^^^^^

In many states the side inputs hold a transistor, or the branch that it drives, off the path of the
edge. An NMOS whose gate a side input holds low only loads the output with its overlap and junction
capacitance, and its threshold, mobility, width and length move the edge by a small fraction of what
the transistors on the path do. The four copies of such a transistor are left out of the sensitivity
netlists of that state and input edge, and the netlists shrink from 4T + 1 copies by four for each.

Which transistors are left out is decided by measurement. Before its index is run, the whole
sensitivity netlist of every state and input edge runs at five points, the middle of the kit's index
(the fourth slew and load) and its four corners. A transistor is left out where the switching pin does
not drive its gate and its share of the variance of the edge's delay, and of its transition, stays below
0.1 % at all five points. Such transistors are left out in order of rising share while the sum of their
shares stays below 0.5 %. Their derivatives in that state and input edge are then zero, so that the
sigma loses less than 0.25 % at the screen points, a quarter of the allowance for linearity and the
model. A transistor whose gate the switching pin drives is kept whatever its share, because its share
changes with slew and load. A second simulation below
holds the kept copies against the whole netlist in every state at a point of the kit's index that the
screen does not run, 1.263 ns and the second load of the kit's index, where a slow input meets a light
load.

``test_cut_netlist_against_the_whole_netlist`` runs both netlists of sg13g2_nor3_1 A.B=0.C=0 at
0.3294 ns and 23.4 fF. The NMOS devices of B and C are left out on both edges and the PMOS device of B
on the rising input, and the sigma of every quantity must agree with the whole netlist's within the
1 % of the finite differences. The report of the step lists the transistors left out of each state and
input edge with their largest screened share.

One netlist runs up to six points of its state and input edge. Between runs the control block alters
the loads and the input sources, and each run starts again from its own DC operating point, so it gives
what a netlist of its own would give. ``test_runs_sharing_a_netlist_equal_netlists_of_their_own``
requires that. The runs share a netlist so that the models and the copies are loaded once for all of
them.

Crossings are read from the waveforms on a cubic through the two time points on each side. A straight
line between two points moves a crossing by a share of the step that changes as a copy's waveform
shifts, which is an error of the first order in the step on every difference between copies.

Sigma
~~~~~

At any slew and load the sigma of each quantity X is

.. math::

   \sigma_X^2 = \sum_i \sum_p \left(\frac{\partial X}{\partial p_i}\right)^2 \sigma_p^2(W_i, L_i)

over the transistors i and the parameters p. σ_p is the per-device value of the mismatch step's fitted
constants at the transistor's total W over all fingers and its L: a/√(WL) for ``delvto``, b/√(WL) for
``factuo``, c for ``w`` and d for ``l``. The kit draws the four parameters independently, so the sum has
no cross terms.

The derivatives are read in signed form between the points of their index. A sigma table has valleys
where a derivative changes sign, and bilinear interpolation of the sigma misses there, while the signed
derivative passes smoothly through zero. Each derivative is read by the monotone cubic along the
logarithm of load and then along the logarithm of slew, and the sigma of a Liberty point is computed
from the derivatives read there, with no run.

Indexes
~~~~~~~

Both kinds of index start from the slew index and the cell's kit load index above, and gain points
where their interpolation misses its allowance.

.. list-table::
   :header-rows: 1

   * - Index
     - One for each
     - Holds
     - Read between points by
   * - sensitivity index
     - state and input edge
     - runs of the kept copies, the derivatives of the delay and transition of that edge
     - the monotone cubic in the logarithm of slew and load
   * - Liberty index
     - cell and output edge
     - one-copy runs of every state, the four tables of that output edge
     - bilinear interpolation, as OpenSTA reads a Liberty table

The sigma allowance of the ``lvf_*`` rows for interpolation, 3 % or 0.15 ps, is split between the two
interpolations, so that a row never sees both in full.

.. list-table::
   :header-rows: 1

   * - Check
     - Where
     - Against
     - Allowance
   * - sigma from the interpolated derivatives
     - geometric centre of every interval pair of the sensitivity index
     - sigma from the derivatives of a direct run
     - 2 % or 0.1 ps
   * - written sigma, bilinear
     - centre of every interval pair of the Liberty index
     - sigma from the derivatives read there
     - 1 % or 0.05 ps
   * - written delay and transition, bilinear
     - centre of every interval pair of the Liberty index
     - a one-copy run there
     - 5 % or 2 ps, signoff's bound between points

A check misses where the error exceeds both parts of its allowance. The Liberty checks cover every state
and every default arc. The sensitivity check is held on the sigma, because its allowance is a share of
the sigma's budget. The report also gives the sigma of the difference between interpolated and direct
derivatives at the worst centre, which bounds the error of any sum of them. The sensitivity index is
checked at geometric centres because it is read in the logarithm of its axes, and the Liberty index at
linear centres, where bilinear interpolation errs most.

Where a centre misses, the midpoints of its four sides are run as well. A side whose midpoint misses
interpolation along that side puts the miss down to that axis, and the midpoint of the interval joins
the axis. Where no side misses, both midpoints join. Every centre of the new index is then checked
again. The refinement is limited by count.

.. list-table::
   :header-rows: 1

   * - Index
     - Refinements at most
     - Points on an axis at most
   * - sensitivity index
     - 6
     - 20
   * - Liberty index
     - 6
     - 48

A cell of which any index still misses at its limit is left out of every table that the step writes.
Its record and its measured error stand in the report, and the cell must stand in ``signoff/pending``
by name with that error until it passes.

The Liberty index was limited to 32 points on an axis until sg13g2_xnor2_1 was built. The refinement
checks of that cell in ``reports/cells.md`` show why. Its rising-output index still misses at 30 centres
of 24 × 24 points, and its falling-output index at 18 centres of 28 × 29 points, by up to 2.31
allowances, and the next refinement of each passes 32 points. Both outputs of the cell switch through
an inner stage in some states and directly in others, and the default arc of each non_unate pin holds
the larger of two states that cross. With 48 points allowed, the rising-output index meets its
allowance at 34 × 40 points after four refinements and the falling-output index at 42 × 43 points after
the sixth, at 0.98 and 0.95 of the allowance. The bounds of every check stay as they were.

The table below gives the indexes of every built cell and the worst centre of each after its last check,
from ``reports/cells.md``, where every index of every cell meets its allowance within the limits. The
report also lists every check, its missed centres and the points it added.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sensitivity indexes, rising and falling input
     - Liberty indexes, rising and falling output
     - Worst sensitivity centre over allowance
     - Worst Liberty centre over allowance
   * - sg13g2_inv_1
     - A 10 × 13 and 11 × 11
     - 19 × 22 and 26 × 27
     - 0.93
     - 0.95
   * - sg13g2_nand2_1
     - A.B=1 11 × 12 and 9 × 10, B.A=1 11 × 12 and 10 × 10
     - 20 × 21 and 24 × 26
     - 0.97
     - 0.90
   * - sg13g2_nor3_1
     - A.B=0.C=0 10 × 11 and 8 × 10, B.A=0.C=0 11 × 11 and 10 × 10, C.A=0.B=0 11 × 11 and 9 × 13
     - 19 × 23 and 24 × 26
     - 0.99
     - 0.98
   * - sg13g2_buf_8
     - A 7 × 9 and 8 × 8
     - 9 × 12 and 9 × 12
     - 0.65
     - 0.96
   * - sg13g2_mux2_2
     - A0.A1=0.S=0 7 × 9 and 7 × 9, A0.A1=1.S=0 7 × 10 and 7 × 8, A1.A0=0.S=1 7 × 9 and 7 × 9,
       A1.A0=1.S=1 7 × 10 and 7 × 8, S.A0=0.A1=1 7 × 9 and 7 × 8, S.A0=1.A1=0 7 × 8 and 7 × 8
     - 17 × 22 and 14 × 23
     - 0.99
     - 0.84
   * - sg13g2_xnor2_1
     - A.B=0 9 × 11 and 8 × 9, A.B=1 7 × 8 and 7 × 10, B.A=0 9 × 12 and 9 × 10, B.A=1 7 × 8 and 7 × 10
     - 34 × 40 and 42 × 43
     - 0.85
     - 0.98
   * - sg13g2_a221oi_1
     - 7 × 9 to 12 × 14 over its 42 states and input edges, each given in ``reports/cells.md``
     - 22 × 28 and 25 × 29
     - 0.99
     - 0.94

On the kit's 7 × 7 index, at the first check of each index in ``reports/cells.md``, the worst Liberty
centre of the seven cells stood at 3.8 to 20.4 allowances and the worst sensitivity centre at 2.6 to
10.6. The worst Liberty centres after the last check all lie on sigma tables, at 0.74 % to 3.57 % of the
sigma, each within 1 % of it or within 0.05 ps.

Of the 15 loads added to the rising-output index of sg13g2_inv_1 in ``reports/cells.md``, 9 lie below
0.05 pF.

The netlists, copies and times of each group of runs are given in the run table of ``reports/cells.md``,
and the run times of whole builds on the budget page.

Default arcs
~~~~~~~~~~~~

Each pin pair whose states are all characterised has a default arc without ``when``. Each of its eight
tables holds the largest value over the pin's states at each point. A table that followed the slowest
state would jump where the slowest state changes, so that no refinement could meet the allowance at that
interval's centre. The largest value is continuous and never below the sigma of the slowest state.

Pin capacitance, leakage and internal power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power part of the step runs after the delay and sigma tables of a cell have met their
interpolation bounds, and measures each cell in three ways. Every energy run holds one copy of the cell
in one state, on a supply source of its own, with its side inputs tied to separate ``vdd`` and ``vss``
sources and the switching pin on a source of its own. No other copy shares that supply, so no current
but the measured cell's enters it. Each run starts from its DC operating point, as the timing runs do.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - supply energy of an edge
     - VDD times the charge that the copy's supply delivers over the window
   * - leakage over the window
     - the supply power of the first vector until the input's 50 % point and that of the final vector
       after it
   * - internal energy of an edge
     - supply energy less leakage over the window, less C·VDD² of the load where the output rises, the
       edge on which the supply charges the load
   * - pin capacitance of an edge
     - the charge that the input source delivers over the window, over VDD, positive for a rising input
       and negative for a falling one
   * - leakage of an input vector
     - the supply power of a copy at its DC operating point, every vector in one deck with a supply
       source for each copy

Energy and pin charge are read from windows that run until the currents have settled, not from the
timing windows. A window holds on after the later of the input's end and the output's 50 % point for
eight output transitions or 5 ns, whichever is longer. The 5 ns serve the nodes inside a series stack
that a side input leaves on a transistor turning weak, such as the node between the PMOS devices of A
and B in ``sg13g2_nor3_1`` A.B=0.C=0. Such a node ends its swing below threshold and draws its charge in
equal shares per decade of time. The maximum step is that of the timing runs, the output transition
over 25, over the whole window. The energy decks run at ``reltol=1e-4``, ``abstol=1e-13``,
``vntol=1e-7`` and ``chgtol=1e-15``, ten times tighter than the ngspice defaults of the timing decks,
and integrate by Gear's method. Under the trapezoidal method the supply current of ``sg13g2_inv_1``
rang from point to point for nanoseconds after its output had settled, which no settle check can tell
from a current that still flows.

Every run must have settled. The current at the end of the window, over and above the leakage of the
final vector, is assumed to fall no faster than 1/t, the way a node below threshold settles, so that in
as long again as the window's time after the input's 50 % point it adds ln 2 times that current and
time. The energy so added must stay within the allowance of the arc's internal energy at the point,
taken over both edges as the interpolation check below takes it, and the charge so added at the input
within 5 % of the pin charge. A run that misses fails the step with its deck's path.

The internal energies of an arc state are written as ``rise_power`` and ``fall_power`` by output edge,
in pJ. Each default arc takes the largest value over its pin's states at each point, as its delay and
sigma tables do. A pin edge that switches no output under a side vector, such as A of
``sg13g2_nand2_1`` with B low or S of ``sg13g2_mux2_2`` with A0 equal to A1, gets passive power, the
internal energy of each input edge on the slew index, at the smallest load of the cell's kit index,
with a group for each such side vector and a default group of the largest over them, as the kit's
Liberty gives it for the select pin of ``sg13g2_mux2_2``.

Pin capacitance comes from the same runs. Over a settled window the input's charge is the difference
of the gate charges of the two DC states, so it barely depends on slew and load.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Taken from
   * - ``rise_capacitance``, ``fall_capacitance``
     - the mean over all side vectors of the pin, the arc states at the middle point of the kit's index
       (0.3294 ns and its fourth load) and the passive vectors at the middle slew
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - the least and the greatest value of every run of that input edge of the pin, arc states over the
       whole power index and passive vectors over their slew index
   * - ``capacitance``
     - the mean of ``rise_capacitance`` and ``fall_capacitance``

Leakage is measured in every input vector. ``leakage_power`` has one group for each vector, whose
``when`` names every input, and ``cell_leakage_power`` is the mean over all vectors, each vector taken
as equally likely, as in the kit's Liberty. The leakage of a vector includes the gate current that a
PMOS whose gate is low draws from the supply into the driver of its input.

The energies and capacitances of the arc states are run on a power index of each cell that starts from
the kit's index and is refined by the rule of the Liberty index. At the centre of every interval pair,
bilinear interpolation must meet a direct run. The internal energy of each edge is held to 5 % of the
arc's internal energy over a cycle, the magnitudes of both edges added, or to the floor, whichever is
larger. Each pin capacitance is held to 5 % of itself. The falling output of ``sg13g2_inv_1`` draws
less from the supply than its input pushes back through the PMOS gate at a fast input and more at a
slow one, so its internal energy crosses zero, where no share of itself could hold it. The floor is
3e-4 of the cycle's supply energy, the magnitudes of both edges added. It stands for the noise of the
energy, which is a small difference of large supply energies at large loads. The noise check below
measures it in every build, and the budget page gives the run that set it. The power index is refined
at most five times to at most 30 points on an axis, and passive side vectors are refined on their slew
axis alone by the same bound.

Second simulations
~~~~~~~~~~~~~~~~~~

At the middle point of each cell's first state, 0.3294 ns and the fourth load of the kit's index, the
step makes three more runs, at the smallest and middle point of every state a fourth, and at 1.263 ns
and the second load of the kit's index in every state a fifth. Each figure is the worst relative difference over the
quantities.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Second run
     - Allowance
   * - one-sided against central differences
     - every step taken the other way, sigma from the mean of both derivatives
     - 1 %
   * - series gate source against ``alter`` of ``delvto``
     - the threshold moved by ``delvto`` on the PSP instance, sigma with those threshold derivatives
     - 1 %
   * - many copies against one copy
     - the nominal copy alone at a 1 ps maximum step
     - 1 %
   * - the window rule against a longer window
     - the lead and the time after the input's 50 % point three times as long
     - 0.2 % nominal, 1 % sigma
   * - the kept transistors against the whole netlist
     - the whole netlist at 1.263 ns and the second load of the kit's index, in every state
     - 1 % sigma

The comparison of the sigma printed from the stored derivatives against a hand calculation is
``test_sigma_by_hand`` and ``test_stored_sigma_is_the_sum_of_its_stored_sensitivities``.

In the second simulations of ``reports/cells.md``, one-sided differences read the sigma 0.28 % to
0.34 % below central differences over the seven cells, and the series gate source read it 0.30 % to
0.49 % below ``alter`` of ``delvto``. The many-copy netlist and the single copy at a 1 ps step agreed
within 0.02 %. Against the window three times as long, the nominal values of every state agreed within
0.015 % and the sigma within 0.76 %, the largest being the rise_transition sigma of sg13g2_a221oi_1
C1.A1=0.A2=1.B1=0.B2=1 at its smallest point. The kept transistors agreed with the whole netlist within
0.014 % of every sigma, in every state of the seven cells.

The power part makes its own second simulations. At the smallest and middle point of the kit's index
and at its fastest slew and largest load, the first state of each cell runs again on both input edges,
once at tolerances ten times tighter again (``reltol=1e-5``, ``abstol=1e-14``, ``vntol=1e-8``,
``chgtol=1e-16``) and once with a lead and a time after the input three times as long. The change of
each internal energy under the tighter tolerances, as a share of the cycle's supply energy, is the
noise, which must stay within the floor. The longer window must move each internal energy by no more
than half its allowance and each pin capacitance by no more than 2.5 %. In ``reports/cells.md`` the
noise stands at 5.0e-5 to 1.2e-4 of the cycle's supply energy in six cells and at 2.5e-4 in
sg13g2_mux2_2, at 18.6 ps and 0.6 pF with a rising input. The longer window moves the internal energy
by at most 0.41 of the half allowance that it may take, in sg13g2_xnor2_1, and by 0.30 and 0.22 in
sg13g2_a221oi_1 and sg13g2_nor3_1, whose series stacks hold nodes that end their swing below threshold.

Three hand checks of sg13g2_inv_1 hold one figure of each kind to a second simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Step
     - Second simulation's value
     - Bound
   * - leakage with A low
     - the off current of XN0 at VGS = 0 and VDS = VDD plus the gate current of XP0 at VGS = −VDD
       and VDS = 0, each a single device at its operating point
     - 33.88 pA
     - 16.23 pA and 17.65 pA
     - 2 %
   * - supply energy of the rising output at 18.6 ps and 0.3 pF, the fastest slew and largest load
     - C·VDD² of the load, 432 fJ, which the supply energy must exceed by the cell's own internal share
       alone
     - 436.81 fJ, 1.11 % above
     - 432 fJ
     - above, by at most 2 %
   * - pin capacitance of A from charge over swing, the mean of both edges at the middle point
     - an AC run of the cell at 1 MHz with A at mid-rail and the output held at mid-rail and driven in
       antiphase, as a full swing of the output follows the input
     - 3.749 fF
     - 3.719 fF
     - 5 %

Note that the NMOS off current alone is 48 % of the cell's leakage with A low, so a check against it
alone fails by a factor of 2. The gate current of the PMOS flows from the cell's supply into the
driver of A and belongs to the cell's leakage. A swapped edge fails the second check, since the supply
does not charge the load on the falling output, and a halved load or a doubled supply energy fails it by
far more than its bound. The figures of the table and the share of 48 % are those of the hand checks in
``reports/cells.md``.

Verification
~~~~~~~~~~~~

The sigma tables are judged by the ``lvf_*`` rows of both signoff configurations. Each row has one bench
of 1000 copies of the cell on each input edge, in one arc state at a slew and load off every point and
interval midpoint of both Liberty indexes and both sensitivity indexes of the state. Each input edge has
its own source and starts from the DC operating point, as in the step. signoff runs the bench twice,
each sample with its own seed under ``mos_tt_mismatch``, and judges the mean of the two figures. The
window and maximum step follow the step's rule, applied to the step's nominal tables at the point and
rounded to two significant digits, so that the model and the Monte Carlo see the same edges. Each bench
asks ngspice for the KLU solver, because a sample took longer under its default, Sparse 1.3, in the
spec checks that the budget page records.
``test_klu_and_sparse_give_the_same_copies`` requires both to give the same delays and transitions. The
benches are written by ``benches/make_lvf_benches.py`` from ``benches/lvf_points.csv`` and must never be
edited by hand.

The post script ``benches/lvf_error.py`` measures on each copy the delay and transition of its output
edge and takes the standard deviation of each over the copies. It reads the model sigma from the step's
sigma tables of the state by the bilinear interpolation of OpenSTA, and prints each sigma with its
±σ/√(2N) and, last, the figure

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
   * - ``lvf_sg13g2_inv_1_A``
     - both
     - 0.03
     - 0.0019
   * - ``lvf_sg13g2_nand2_1_A_B_1``
     - both
     - 2.3
     - 0.254
   * - ``lvf_sg13g2_nand2_1_B_A_1``
     - main
     - 1.74
     - 0.0147
   * - ``lvf_sg13g2_nor3_1_A_B_0_C_0``
     - both
     - 0.2316
     - 0.0483
   * - ``lvf_sg13g2_nor3_1_B_A_0_C_0``
     - main
     - 0.52
     - 0.223
   * - ``lvf_sg13g2_nor3_1_C_A_0_B_0``
     - main
     - 0.067
     - 0.0148
   * - ``lvf_sg13g2_inv_1_A_light_1ns``
     - both
     - 1.142
     - 0.00688
   * - ``lvf_sg13g2_nand2_1_A_B_1_light_1ns``
     - main
     - 0.9891
     - 0.00683
   * - ``lvf_sg13g2_inv_1_A_light_mid``
     - main
     - 0.596
     - 0.0055
   * - ``lvf_sg13g2_inv_1_A_light_slow``
     - main
     - 2.223
     - 0.0029
   * - ``lvf_sg13g2_nand2_1_B_A_1_light_mid``
     - main
     - 0.4419
     - 0.0113
   * - ``lvf_sg13g2_nand2_1_B_A_1_light_slow``
     - main
     - 1.6
     - 0.017
   * - ``lvf_sg13g2_nor3_1_C_A_0_B_0_light_mid``
     - main
     - 0.7265
     - 0.0166
   * - ``lvf_sg13g2_nor3_1_C_A_0_B_0_light_slow``
     - main
     - 1.95
     - 0.00785
   * - ``lvf_sg13g2_nand2_1_A_B_1_light_mid``
     - main
     - 0.55
     - 0.0013
   * - ``lvf_sg13g2_nor3_1_B_A_0_C_0_light_slow``
     - main
     - 2.27
     - 0.0013
   * - ``lvf_sg13g2_buf_8_A``
     - both
     - 0.23
     - 0.36
   * - ``lvf_sg13g2_buf_8_A_light_slow``
     - main
     - 2.27
     - 0.0075
   * - ``lvf_sg13g2_mux2_2_A0_A1_0_S_0``
     - main
     - 0.2
     - 0.115
   * - ``lvf_sg13g2_mux2_2_A0_A1_1_S_0``
     - main
     - 0.55
     - 0.0013
   * - ``lvf_sg13g2_mux2_2_A1_A0_0_S_1``
     - main
     - 2.27
     - 0.04
   * - ``lvf_sg13g2_mux2_2_A1_A0_1_S_1``
     - main
     - 0.05
     - 0.23
   * - ``lvf_sg13g2_mux2_2_S_A0_0_A1_1``
     - main
     - 0.83
     - 0.45
   * - ``lvf_sg13g2_mux2_2_S_A0_1_A1_0``
     - main
     - 1.04
     - 0.0105
   * - ``lvf_sg13g2_xnor2_1_A_B_0``
     - main
     - 2.38
     - 0.0014
   * - ``lvf_sg13g2_xnor2_1_A_B_1``
     - main
     - 0.024
     - 0.28
   * - ``lvf_sg13g2_xnor2_1_B_A_0``
     - main
     - 0.12
     - 0.09
   * - ``lvf_sg13g2_xnor2_1_B_A_1``
     - main
     - 0.4
     - 0.048
   * - ``lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_0_C1_0``
     - main
     - 2.38
     - 0.0014
   * - ``lvf_sg13g2_a221oi_1_A1_A2_1_B1_0_B2_1_C1_0``
     - main
     - 0.4
     - 0.048
   * - ``lvf_sg13g2_a221oi_1_A1_A2_1_B1_1_B2_0_C1_0``
     - main
     - 0.12
     - 0.09
   * - ``lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_0_C1_0``
     - main
     - 0.0295
     - 0.273
   * - ``lvf_sg13g2_a221oi_1_A2_A1_1_B1_0_B2_1_C1_0``
     - main
     - 0.06
     - 0.0014
   * - ``lvf_sg13g2_a221oi_1_A2_A1_1_B1_1_B2_0_C1_0``
     - main
     - 0.4
     - 0.053
   * - ``lvf_sg13g2_a221oi_1_B1_A1_0_A2_0_B2_1_C1_0``
     - main
     - 0.12
     - 0.091
   * - ``lvf_sg13g2_a221oi_1_B1_A1_0_A2_1_B2_1_C1_0``
     - main
     - 0.556
     - 0.0014
   * - ``lvf_sg13g2_a221oi_1_B1_A1_1_A2_0_B2_1_C1_0``
     - main
     - 0.4
     - 0.0525
   * - ``lvf_sg13g2_a221oi_1_B2_A1_0_A2_0_B1_1_C1_0``
     - main
     - 2.38
     - 0.273
   * - ``lvf_sg13g2_a221oi_1_B2_A1_0_A2_1_B1_1_C1_0``
     - main
     - 0.12
     - 0.0909
   * - ``lvf_sg13g2_a221oi_1_B2_A1_1_A2_0_B1_1_C1_0``
     - main
     - 0.4
     - 0.0475
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0``
     - main
     - 0.06
     - 0.0013
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_1``
     - main
     - 0.4
     - 0.047
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_1_B2_0``
     - main
     - 0.12
     - 0.089
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_0``
     - main
     - 0.0295
     - 0.28
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_0_B2_1``
     - main
     - 0.4
     - 0.054
   * - ``lvf_sg13g2_a221oi_1_C1_A1_0_A2_1_B1_1_B2_0``
     - main
     - 0.12
     - 0.0891
   * - ``lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_0``
     - main
     - 0.55
     - 0.0014
   * - ``lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_0_B2_1``
     - main
     - 0.4
     - 0.0535
   * - ``lvf_sg13g2_a221oi_1_C1_A1_1_A2_0_B1_1_B2_0``
     - main
     - 1
     - 0.031

Across each configuration's rows the points cover the first and last intervals of both axes of the
refined indexes. The main rows of each cell also hold one point in the first load interval and one in
the last slew interval of both its refined Liberty indexes, and one row for every arc state. The build
checks of ``jetty_sigma.build_checks`` hold this on every build, and on the whole build of ``make lib``
a cell whose rows miss either of its other two ends must be named in the pending row
``unbuilt:rows:lvf_end_intervals``. The rows with a
suffix lie in the first interval of the kit's load index, where the earlier index missed most.
``_light_1ns`` lies at the points of the review that fall on built cells, that of ``sg13g2_inv_1`` moved
from 1.143 ns and 6.93 fF to 1.142 ns and 6.88 fF so that it lies clear of a midpoint of the refined
Liberty index. ``_light_mid`` has a slew between 0.4 and 0.8 ns, and ``_light_slow`` a slew in the last
interval of the slew index, 1.263 to 2.5074 ns.

Two faults of the CI configuration plant deliberate bugs in ``mismatch.Constants.sigma`` and rebuild
the tables from the stored sensitivities. Both name ``lvf_sg13g2_inv_1_A_light_1ns``, whose delay
sigmas of 9.3 ps rising and 15.7 ps falling in ``reports/lvf_rows.md`` are far above the 0.5 ps floor
and whose bench is the
cheapest of those that are. A fault runs its row's two samples one after the other. With the NMOS and
PMOS threshold constants exchanged the row must fail, since its falling output is set by XN0 alone and
its rising output by XP0 alone. With the pair constants used where the per-device ones belong, every
sigma is √2 too high and the row must fail again.

The Liberty step will plant a fault that swaps the rise and fall sigma of one sg13g2_mux2_2 arc. Its
row must be the one whose two sigmas lie furthest apart at its point, measured as the row of a swapped
arc would judge them, |a − b| / max(0.1 min(a, b), 0.5 ps), the larger for the delay pair and the
transition pair. ``lvf.swap_arc`` finds it among the main rows of the cell, and
``benches/make_lvf_benches.py`` writes the figures of every row to ``reports/lvf_rows.md``. There it is
``lvf_sg13g2_mux2_2_S_A0_1_A1_0``, at 6.72 on its delay pair, ahead of ``lvf_sg13g2_mux2_2_A0_A1_1_S_0``
at 6.12. That row belongs in the CI configuration, which
does not hold it yet, because the CI run does not characterise sg13g2_mux2_2.

The fault that doubles the length of XN1 in the netlist copy of sg13g2_buf_8 is built as
``tests/faults/buf_8_length_doubled.sh``. It edits ``build/netlists/sg13g2_buf_8.spice`` after the copy
exists and reruns the cell step from the edited copy for state A around the point of
``lvf_sg13g2_buf_8_A`` only, as ``test_length_fault_rebuilds_at_the_point_of_its_row`` requires. No
signoff configuration runs it yet, and the netlist check, ``python -m jetty_sigma.netlists --check
sg13g2_buf_8``, fails on the tree that it leaves. The fault waits for the Liberty step, whose ``arcs``
check compares the nominal tables with signoff's own runs of the kit's cell and must fail on it. The
``lvf_*`` rows judge the sigma tables alone, so none of them is relied on to catch a fault of the
nominal tables.

The power figures are judged by the ``capacitance_*``, ``energy_*`` and ``leakage_*`` rows of both
configurations, whose limit is 5 %. The CI configuration holds one row of each kind and the main
configuration one of each kind for every cell. An energy or capacitance bench holds one copy of the
cell in one arc state on each input edge, each copy on a supply of its own, at a slew and load that lie
on no point and no interval midpoint of the cell's power index. Each point lies a third or two thirds of
the way along an interval of the kit's index, clear of every midpoint that a refinement could add. The
window follows the step's energy rule on the step's nominal tables at the point, rounded to two
significant digits. A leakage bench holds one copy for each input vector, each on a supply of its own,
and runs their operating point. The benches are written by ``benches/make_power_benches.py`` from
``benches/power_points.csv``, and ``make lib`` checks them against its build. The post script
``benches/power_error.py`` is given the bench's name. It requires the circuit that ran to equal the
generator's bench for that point, measures each copy as the step does, and prints one figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
   * - ``capacitance_error_pct``
     - the larger over both input edges of |C_step − C_run| / C_run, C_step read bilinearly from the
       state's capacitance table of that edge
   * - ``energy_error_pct``
     - the larger over both output edges of |E_step − E_run| over the arc's internal energy over a
       cycle, the magnitudes of both edges added, or over the floor energy divided by 5 %, whichever is
       larger, E_step read bilinearly from the state's table of that output edge
   * - ``leakage_error_pct``
     - the largest over the input vectors of |P_step − P_run| / P_run

The operating points of a leakage bench are those of the step, so its row holds the vector order, the
wiring and the separate supplies, and not a model. The points of the rows are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Configurations
     - State
     - Slew (ns)
     - Load (pF)
   * - ``energy_sg13g2_inv_1_A``
     - both
     - A
     - 0.4332
     - 0.26
   * - ``capacitance_sg13g2_inv_1_A``
     - main
     - A
     - 0.1224
     - 0.0286
   * - ``leakage_sg13g2_inv_1``
     - main
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_nand2_1_A_B_1``
     - main
     - A.B=1
     - 1.0556
     - 0.26
   * - ``capacitance_sg13g2_nand2_1_A_B_1``
     - main
     - A.B=1
     - 0.2776
     - 0.0476
   * - ``leakage_sg13g2_nand2_1``
     - both
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_nor3_1_A_B_0_C_0``
     - main
     - A.B=0.C=0
     - 0.2258
     - 0.22
   * - ``capacitance_sg13g2_nor3_1_A_B_0_C_0``
     - both
     - A.B=0.C=0
     - 0.0446
     - 0.0159
   * - ``leakage_sg13g2_nor3_1``
     - main
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_buf_8_A``
     - main
     - A
     - 0.1482
     - 2.08
   * - ``capacitance_sg13g2_buf_8_A``
     - main
     - A
     - 0.8482
     - 0.2704
   * - ``leakage_sg13g2_buf_8``
     - main
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_mux2_2_S_A0_0_A1_1``
     - main
     - S.A0=0.A1=1
     - 0.537
     - 0.52
   * - ``capacitance_sg13g2_mux2_2_S_A0_0_A1_1``
     - main
     - S.A0=0.A1=1
     - 1.6778
     - 0.0676
   * - ``leakage_sg13g2_mux2_2``
     - main
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_xnor2_1_A_B_1``
     - main
     - A.B=1
     - 2.0926
     - 0.22
   * - ``capacitance_sg13g2_xnor2_1_A_B_1``
     - main
     - A.B=1
     - 0.4332
     - 0.0936
   * - ``leakage_sg13g2_xnor2_1``
     - main
     - every vector
     - (none)
     - (none)
   * - ``energy_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0``
     - main
     - C1.A1=0.A2=0.B1=0.B2=0
     - 0.0706
     - 0.26
   * - ``capacitance_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0``
     - main
     - C1.A1=0.A2=0.B1=0.B2=0
     - 0.537
     - 0.132
   * - ``leakage_sg13g2_a221oi_1``
     - main
     - every vector
     - (none)
     - (none)

Normal operation
----------------

The step is run as

.. code-block:: sh

   .venv/bin/jetty-sigma cells --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8 sg13g2_mux2_2 \
       --out build/cells

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--cells NAME ...``
     - cells of the kit to characterise, each once
   * - ``--states CELL:KEY ...``
     - characterise only these arc states of the cells they name; a cell named in none is whole
   * - ``--start-indexes FILE``
     - start each index from the one in FILE, which ``benches/make_cell_indexes.py`` writes
   * - ``--around SLEW_NS:LOAD_PF``
     - run only the points of the start indexes that the tables read at one point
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
     - ``rise_slew_index``, ``rise_load_index``, ``fall_slew_index`` and ``fall_load_index``, the Liberty
       index of each output edge (ns, pF); for every state key, such as ``A.B=1``, the four nominal and
       four sigma tables (ns), each on the index of its output edge, and the runner's key of every
       one-copy run; for each input edge of the state, ``sensitivity_rise`` or ``sensitivity_fall`` over
       slew, load, quantity, transistor and parameter (ns per V, per unit of ``factuo``, per m of ``w``
       and of ``l``), its index and the nominal values of its runs; ``default.PIN/...`` tables of each
       default arc; ``parameter_sigmas``; ``power_slew_index`` and ``power_load_index``, the power
       index (ns, pF), with ``energy_rise``, ``energy_fall``, ``supply_energy_rise`` and
       ``supply_energy_fall`` of every state by output edge (pJ), ``capacitance_rise`` and
       ``capacitance_fall`` by input edge (pF), ``default.PIN/energy_rise`` and ``energy_fall``,
       ``passive.KEY/...`` and ``passive_default.PIN/...`` on their slew indexes, and ``leakage_pw``,
       the leakage of every input vector, the first input the most significant bit (pW); and
       ``meta``, a JSON record of the function, states, transistors, edge, indexes, checks and second
       simulations, whose ``power`` entry holds the power index and its checks, the pin capacitance
       attributes, ``leakage_power`` with ``when``, ``cell_leakage_power`` and the power part's second
       simulations
   * - ``summary.json``
     - the records of all cells, the transistor shares at the middle point and the groups of runs
   * - ``report.md``
     - the report, with the per-transistor tables

The report's trace tables give, for every arc state at the middle point, each transistor's W, L and
sigma of each parameter, and its share of the variance of cell_rise and cell_fall for each parameter.

Special cases
-------------

``--sensitivities-from FOLDER`` runs no simulation. It writes the sigma tables and default arcs of an
earlier build again from the derivatives stored there and the constants of now, on the indexes stored
there. The two mismatch faults rebuild this way, because a changed constant moves the refinement of the
indexes, and runs at other points would miss the cache.

``--states`` serves the CI run, which characterises only the states that the CI configuration's
``lvf_*`` rows judge.

``--start-indexes FILE`` starts every index from the one that FILE holds instead of the kit's axes,
and refines it from there by the same rule and limits. The CI run starts from
``benches/cell_indexes.json``, the indexes of the whole build of ``make lib``, so that an index that
still meets its allowance costs a single check of its points and centres instead of every round of
its refinement. ``benches/make_cell_indexes.py`` writes the file from the summary of a whole build and
must be rerun whenever the step changes its indexes. ``make lib`` runs it with ``--check``, which fails
when the committed file differs from the indexes of the build. Each start index must rise strictly,
hold every point of the kit's axes and end where they end, and the step fails on a file that is
missing or garbled or lacks the index of a state or output edge that it characterises.

``--around SLEW_NS:LOAD_PF`` needs ``--start-indexes`` and cuts every start index down to the points
that the tables read at one point. Each Liberty index keeps the two values on each axis that bracket the
point. Each sensitivity index keeps the values that bracket both output edges' Liberty brackets, and
one more on each side where the index has it, because the monotone cubic reads the neighbours of an
interval for its slopes. The sigma at the point is then that of the whole index, which
``test_cubic_on_the_cut_index_equals_that_on_the_whole`` holds to 1e-12. The cut indexes are checked
and refined by the same rule and limits. Such a build runs no second simulation and writes no trace
table, since the middle and smallest points lie outside its indexes, and its record names the point.
The fault that edits the netlist copy of sg13g2_buf_8 rebuilds this way, for the state and point that
its ``lvf_*`` row reads.

The step fails with a message, and writes nothing, on a constants file that is missing or garbled, an
unknown cell, a cell or state named twice, a state that the cell does not have, an output that is not
within 10 % of a rail in the DC run, and any run whose output does not cross a threshold in its window.
