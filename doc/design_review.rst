Design review
=============

This table carries the findings of the design review of the architecture, a second set of cases
raised against the plan, and the faults that the project found while building the device and
mismatch steps. Each row gives the severity, the fix and the test or run that covers it. A row whose
part is not built yet names the step that will carry it, and the part stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 32 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - Independent sigmas of the fitted ΔVTH and Δβ/β misstate the sigma of a cell, because the
       chapter's extraction mixes the kit's four random parameters.
     - serious
     - The cell step works in the model's own basis (``delvto``, ``factuo``, ``w``, ``l``), and the
       mismatch step fits their constants through the signature of each parameter on the extraction.
     - The ``geometry_*`` rows of both configurations, ``test_fit_recovers_each_type_its_own_constants``,
       ``test_every_fitted_constant_lies_near_the_model_file``,
       ``test_delvto_step_of_one_device_is_its_pair_offset`` and
       ``test_check_geometries_stay_out_of_the_fit`` in ``tests/test_mismatch.py``. The cell step moves
       ``delvto`` (by a series gate source), ``factuo``, ``w`` and ``l`` of every transistor, and the
       ``lvf_*`` rows judge every state of ``sg13g2_inv_1``, ``sg13g2_nand2_1`` and ``sg13g2_nor3_1`` on
       both output edges, ``lvf_sg13g2_inv_1_A`` among them.
   * - 2
     - A cache key over the deck text alone misses an edit of a file that the deck includes, so a
       changed netlist gives the old result.
     - serious
     - The key hashes the deck, the run's start-up file, ``ngspice -v`` and the contents of every file
       reached through ``.include``, ``.lib`` and ``osdi`` lines, recursively. File digests live for
       one call of the runner only.
     - ``test_cache_follows_nested_include``, ``test_same_size_edit_with_unchanged_mtime_is_a_miss``,
       ``test_deck_edit_is_a_miss``, ``test_missing_include_fails_before_any_run`` and
       ``test_key_covers_kit_library_and_models`` in ``tests/test_spice.py``. The cell step adds the
       doubled-length fault of ``sg13g2_buf_8``.
   * - 3
     - signoff loads mismatch only for rows with two or more samples and gives each sample one seed,
       so a Monte Carlo row with one sample sees no mismatch.
     - serious
     - Every Monte Carlo row has ``samples = 2`` and ``statistic = "mean"``, with 1000 copies in each
       sample and seeds derived from the sample's seed.
     - The ``offset_*`` and ``geometry_*`` rows of both configurations, whose post scripts print each
       sample's seed, sigma and ±σ/√(2N), and ``test_post_scripts_fail_without_a_seed`` in
       ``tests/test_mismatch.py``. The cell and path steps add the ``lvf_*`` and ``path_sigma_*`` rows.
   * - 4
     - The CI budget left out the Monte Carlo rows and the long transient windows, and a smaller cell
       list under the main configuration could not pass.
     - serious
     - A separate CI configuration with its own fixed list, library and rows. Measured times are kept
       in ``doc/budget.rst``.
     - ``signoff/sg13g2_sigma_ci.toml`` and ``doc/budget.rst`` for the device step. The cell step adds
       its groups of runs.
   * - 5
     - OpenSTA's ``write_path_spice`` cannot read the kit netlist and steps at 0.1 ps.
     - serious
     - A generated file of cell headers, then the real netlists and the project's transient settings
       in the replay deck.
     - The path view: a two-stage path test and the ``path_delay_*`` rows.
   * - 6
     - The path replay simulates other side-input states than the arcs that OpenSTA timed.
     - serious
     - Each stage's side inputs are rewritten to the state of the timed arc.
     - The path view: a test with one ``sg13g2_a221oi_1`` stage and one ``sg13g2_mux2_2`` select stage.
   * - 7
     - A 4 × 4 LVF grid misses the bound in the last slew interval.
     - serious
     - LVF tables use each cell's delay template and gain points where midpoint runs exceed 3 %.
     - The cell step's interpolation checks at the centre of every interval pair, refined until met
       (R4 below), with ``tests/test_refine.py`` and ``test_centre_just_past_each_allowance_misses`` in
       ``tests/test_cells.py``, and the ``lvf_*`` rows, which cover the first and last intervals of both
       axes of the refined Liberty indexes.
   * - 8
     - Interpolating log ID fails at VDS = 0 and misses just above it.
     - serious
     - ID, gm and gmb are interpolated as q/VDS below 0.1 V, with their slopes at VDS = 0 stored from
       the operating point's gds and its central differences over gate and bulk voltage. A ratio at
       VDS = 0 is refused. The table rows hold points at 12.5 and 37.5 mV.
     - ``test_low_drain_voltage_uses_slope``, ``test_ratio_at_zero_drain_voltage_raises`` and
       ``test_real_table_close_to_fresh_run`` in ``tests/test_lookup.py``, and the ``table_nmos`` and
       ``table_pmos`` rows of both configurations.
   * - 9
     - Gate tunnelling reads the ramp Cgg high at high VGS and would flood the flag list.
     - minor
     - A rising and a falling ramp, with half their difference taken, so that the tunnelling current
       cancels.
     - The flagged-point count in ``reports/devices.md`` and ``test_reference_device_three_ways`` in
       ``tests/test_devices.py``.
   * - 10
     - ``sg13g2_a221oi_1`` has 21 arc states, not 20.
     - minor
     - The count is derived from the cell's function in code.
     - The arc-state counts of all seven cells (21, 6, 4, 3, 1, 1 and 2) in ``tests/test_logic.py``,
       from the DC run of each netlist, and each function against the kit's Verilog model.
   * - 11
     - One load index does not fit ``sg13g2_mux2_2`` and ``sg13g2_buf_8``.
     - minor
     - Each cell starts from its own kit index, and ``max_capacitance`` is its last point.
     - The Liberty step: a writer test on ``sg13g2_buf_8``.
   * - 12
     - A path sigma of the form σ_D + k·σ_S assumes that delay and slew deviations are fully
       correlated, and reads high.
     - minor
     - The path sigma is propagated to first order from the sensitivity vectors through all
       downstream slews.
     - The path view: the ``path_sigma_*`` rows.
   * - 13
     - The 10 % bound of the LVF and path rows had no written error budget.
     - serious
     - Allowances of 5 % for sampling, 3 % for interpolation, 1 % for finite differences and 1 % for
       linearity and the model, each measured.
     - The cell step's interpolation check and its second simulations (one-sided against central
       differences, the gate source against ``alter`` of ``delvto``, many copies against one), whose
       figures stand in ``reports/cells.md`` and in the budget table of ``doc/budget.rst``, and the
       sampling uncertainty that every ``lvf_*`` post script prints.

Cases from the second review of the plan
----------------------------------------

R1 and R2 were raised by reading the plan and the specification, and both hold for the plan as it
was written. R3 was found while the design measured R1 on a six-stage chain. R2 and R3 are built with
the cell step. R1 concerns the path view, which is not built yet, and its rule is carried by its rows
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Case
     - Severity
     - Rule for the part
     - Covered by
   * - R1
     - The ``path_sigma_*`` row judges the propagated sigma, which no library user has, and no row
       judges the sigma that OpenSTA reports from the library. A root sum of squares of arc sigmas
       leaves out the slew that a slow stage hands on, which the plan itself notes. On two stages of
       10 ps, where the slew of the first moves by 10 ps and the second has ∂D/∂S_in = 0.3, the sum
       gives 14.1 ps against 16.4 ps.
     - serious
     - The gated path figure is one that a user of the written Liberty can reproduce: a slew-aware
       sum of the stage sigmas read from the Liberty through OpenSTA's Tcl API, held to 10 % of the
       replay by the ``path_sigma_lib_*`` rows. OpenSTA's own ``variation`` adds stage variances and
       leaves out the slew that a slow stage hands on, so the path report prints it beside the replay
       with its error rather than gating it. The transistor-level figure of the
       ``path_sigma_spice_*`` rows explains any difference.
     - The path view. Its rows and the printed OpenSTA figure stand in ``signoff/pending``.
   * - R2
     - The ``lvf_*`` rows judge arc states without saying which sigma, so exchanged transition
       tables could pass while the delay rows, ``arcs`` and ``rebuilt`` all pass.
     - serious
     - Each ``lvf_*`` bench measures the delay and the transition sigma on both output edges of its
       state and prints the largest absolute figure, with limit 1.
     - The ``lvf_*`` rows of both configurations, whose post script measures cell_rise, cell_fall,
       rise_transition and fall_transition on every copy, and ``test_post_script_prints_sigma_and_the_worst_error``,
       ``test_worst_is_the_largest_magnitude_in_either_order`` and
       ``test_sigma_equals_that_of_ngspice_measures`` in ``tests/test_lvf.py``.
   * - R3
     - Stages driven by an ideal ramp read faster than the same stages driven by a real cell at equal
       20–80 % slew and load, because a ramp has no tail.
     - serious
     - Before the tables are built, the cell step compares a straight ramp with a driver edge on
       two-stage chains, uses the edge that comes closer and declares it to signoff as
       ``[models] waveform``.
     - The comparison in ``doc/cells.rst`` (Input edge), which chose the driver edge, and
       ``test_fresh_comparison_picks_the_chosen_edge`` and ``test_configurations_declare_the_chosen_edge``.
       The ``path_delay_*`` rows come with the path view.

Faults found while building the device step
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - P1
     - Interpolation that is linear in VGS and VDS missed the main configuration's ``table_pmos`` row
       (gm/gds of a long PMOS in weak inversion), and blends at equal VGS in log L missed
       near-threshold currents at short lengths.
     - serious
     - Monotone cubic interpolation along log L, VGS and VDS, with neighbouring lengths read at equal
       overdrive and the capacitances interpolated as logarithms.
     - The ``table_nmos`` and ``table_pmos`` rows, the unseen-point map in ``reports/devices.md``, and
       the exactness tests in ``tests/test_lookup.py``.
   * - P2
     - The kit's model depends on finger width, so a single 10 µm finger carries 19 % more current
       per µm than the 5 µm tables give, and a two-finger device has 12 % less Cgg per µm.
     - minor
     - The tables are documented as describing devices made of 5 µm fingers. The per-µm check uses
       two parallel 5 µm devices.
     - ``test_ten_micron_device_per_micron`` in ``tests/test_devices.py``, whose single-finger and
       two-finger cases are listed misses in ``signoff/pending``, and
       ``test_finger_figures_are_those_measured``, which requires the figures of this row, of the
       device manual and of those two pending rows to equal the deviations of the same two decks,
       rounded to the digits written.
   * - P3
     - ngspice drops a malformed instance line with a warning and exits 0, so the run passed with a
       wrong circuit.
     - serious
     - The runner fails on ngspice's "not a valid" and "ignored" warnings, as on its errors.
     - ``test_malformed_instance_line_fails`` in ``tests/test_spice.py``.
   * - P4
     - ``pytest.approx`` keeps an absolute tolerance of 10⁻¹² beside a given relative one, which
       accepts any two capacitances or currents of a single device.
     - serious
     - Every comparison of values that small passes ``abs=0``.
     - The tests themselves; ``test_ten_micron_device_per_micron`` failed as expected only after
       the change.

Faults found while building the mismatch step
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - M1
     - On a square device a ``factuo`` draw and a ``w`` draw both give a Δβ/β variance in 1/W², so the
       chapter set cannot tell the two constants apart, and at L = 0.13 µm the PMOS Δβ/β is ruled by
       the ``l`` draw.
     - serious
     - A shape set of one narrow, long and one wide, short rectangle (0.5 × 4 and 4 × 0.5 µm) joins
       the fit.
     - ``test_every_fitted_constant_lies_near_the_model_file`` and
       ``test_check_geometries_stay_out_of_the_fit`` in ``tests/test_mismatch.py``, and the constants
       table of ``reports/mismatch.md``.
   * - M2
     - Both PMOS check geometries are also cell geometries (the 0.84 × 0.13 µm devices of
       ``sg13g2_mux2_2`` and ``sg13g2_xnor2_1`` and the two-finger 2.24 × 0.13 µm device of
       ``sg13g2_mux2_2``), while the design both fits every cell geometry and keeps the check
       geometries out of every fit.
     - minor
     - Such a geometry is measured once, as a check, and stays out of the fit, so that the check
       remains a prediction. The report names these geometries.
     - ``test_cell_geometry_equal_to_a_check_is_measured_once_as_a_check`` in
       ``tests/test_mismatch.py``.
   * - M3
     - signoff runs a bench deck with its own start-up file, which does not set ``wr_singlescale`` and
       ``wr_vecnames``. ``wrdata`` then wrote a sweep column beside every vector and no names, and the
       post scripts stopped on the first sample.
     - serious
     - The pairs template sets both in its own control block.
     - The ``offset_*`` and ``geometry_*`` rows of both configurations.
   * - M4
     - A garbled size in a kit netlist or a pairs deck (``w=0.74.1u``, ``ng=1x``) raised a bare Python
       error that named no cell or subcircuit, a width or finger count of zero was read without
       complaint, and a missing ``.ends`` was reported as a stray ``.subckt`` line of the next cell.
     - minor
     - Sizes and counts are matched in full and must be positive, and a ``.subckt`` inside an open
       subcircuit names the missing ``.ends``.
     - ``test_impossible_size_fails_with_a_netlist_error`` and
       ``test_missing_ends_before_the_next_cell_is_named`` in ``tests/test_netlists.py``, and
       ``test_garbled_width_in_a_pairs_deck_fails_with_a_mismatch_error`` in ``tests/test_mismatch.py``.

Faults found while building the cell step
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the architecture's steps (5 mV, 1 %, 1 % of W, 2 nm), one-sided differences read the
       fall transition sigma below central differences at the middle point by more than the allowance
       for finite differences. The error halves with the step.
     - serious
     - Steps of a quarter of those, which leave 0.28 % to 0.34 % over the seven cells in the second
       simulations of ``reports/cells.md``.
     - The one-sided against central figure of every cell in ``reports/cells.md``.
   * - C2
     - Crossings read on a straight line between time points move with a copy's waveform by a share
       of the step, an error of the first order in the step on every difference between copies, so the
       sigma moved with the number of steps per 20 to 80 % time.
     - serious
     - Crossings are read on a cubic through the two time points on each side.
     - ``test_shift_of_a_tenth_of_a_step_moves_the_crossing_by_that_shift`` and
       ``test_inverter_point_against_ngspice_meas_and_a_hand_sum`` in ``tests/test_cells.py``.
   * - C3
     - A maximum step tied to the input slew made a point with an 18.6 ps input and a 0.3 pF load
       take far more steps than its output needs, and a single probe of over a thousand points ran for
       minutes.
     - minor
     - The maximum step follows the output 20 to 80 % times alone, the input's corners being
       breakpoints, and probes hold at most 40 points.
     - The groups of runs in ``reports/cells.md``.
   * - C4
     - A stop time on ngspice's grid of whole and halved steps after the last input corner ended
       some runs on a step that ngspice rejects as a timestep too small.
     - serious
     - The stop time lies a third of a step off that grid, counted from the last input corner before
       the end of the window.
     - ``test_stop_time_is_a_third_of_a_step_off_the_grid_after_the_input_edge`` and
       ``test_window_of_a_slow_edge_ends_before_the_input_does`` in ``tests/test_cells.py``.
   * - C5
     - The second output edge of a pulse depends on how long the first was left to settle. For
       ``sg13g2_nor3_1`` at 0.0186 ns and 0.001 pF, a window of 4 times the delay plus slew after each
       edge read the nominal values and the sigma away from a longer window, because the inner nodes of
       the PMOS stack settle slowly.
     - serious
     - Fixed with R5 below. Every edge starts from the DC operating point on a source of its own.
     - R5.
   * - C6
     - The whole cell step on the three cells cost more ngspice time than the CI budget on two cores
       can hold beside the other steps and the sign-off, as the budget page records.
     - serious
     - CI characterises only the states that its ``lvf_*`` rows judge (``--states``), and ``make lib``
       characterises every state.
     - ``doc/budget.rst`` and the CI run itself.
   * - C7
     - A fault that changes a mismatch constant and reruns the cell step from the cache missed it: the
       sigma decides the refinement of the index, and the probes of other points give other windows,
       so every sensitivity netlist changed. The faults' rebuild in CI then took longer than the
       budget.
     - serious
     - ``--sensitivities-from`` writes the sigma tables again from the stored sensitivities, with no
       run, and both fault entries use it.
     - ``test_sigma_tables_again_from_the_sensitivities`` in ``tests/test_cells.py`` and
       ``test_mismatch_faults_name_an_lvf_row_of_the_ci_configuration`` in ``tests/test_lvf.py``.

Review of the cell step as built
--------------------------------

The cell step as first built was measured and reviewed. R4 to R8 are the cases of that review that
the architecture records. C8 to C10 are further findings of the same review, and C11 to C13 were found
while the repair was built, C14 and C15 while it was measured.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R4
     - After one refinement many interval centres missed, the worst on transition sigmas of
       ``sg13g2_inv_1``, and the sigma has valleys where a signed sensitivity crosses zero. At points
       drawn afresh, sigma figures exceeded 1 in the first load interval with a slow input, while the
       method itself, run directly there, held. These misses stood in ``signoff/pending``, which may
       hold no accuracy miss.
     - serious
     - Sensitivities on their own index, interpolated in signed form by the monotone cubic, and
       nominal tables from one-copy runs on the Liberty index. Both indexes are refined in rounds until
       every centre meets its allowance, within limits by count. ``jetty_sigma.pending`` refuses an
       ``interpolation`` row, and a cell that misses at its limit is left out and listed by name.
     - The centre checks of ``reports/cells.md``, ``tests/test_refine.py``,
       ``test_centre_just_past_each_allowance_misses`` in ``tests/test_cells.py``,
       ``test_missed_interpolation_row_fails`` in ``tests/test_pending.py``, and the ``lvf_*`` rows in the
       first load interval, among them ``lvf_sg13g2_inv_1_A_light_1ns`` and
       ``lvf_sg13g2_nand2_1_A_B_1_light_1ns`` near the points of that draw that lie on built cells.
   * - R5
     - The second edge of a pulse was not taken from a settled cell (C5), and the ``lvf_*`` benches
       copied the pulse, so no row could see the error.
     - serious
     - Each input edge has its own source and starts from the DC operating point, in the step and in
       the benches. A fourth second simulation holds the window rule against a window three times as
       long, within 0.2 % for nominal values and 1 % for sigma.
     - The settled-edge table of ``reports/cells.md``, ``test_settled_edge_just_past_the_nominal_bound_fails``
       and ``test_settled_edge_just_past_the_sigma_bound_fails`` in ``tests/test_cells.py``, and
       ``test_measure_reads_each_copy_set_on_its_own_edge`` in ``tests/test_lvf.py``.
   * - R6
     - The default arc took the slowest state's transition and sigma, which jump where the slowest
       state changes.
     - serious
     - Each of the eight tables of a default arc holds the largest value over the pin's states at each
       point, and the Liberty check covers the default arcs.
     - ``test_default_arc_holds_the_larger_value_of_each_table``,
       ``test_default_arc_is_continuous_across_the_crossing`` and
       ``test_default_arcs_are_the_largest_over_the_states`` in ``tests/test_cells.py``.
   * - R7
     - Sensitivities interpolated to 3 % and a written sigma table interpolated to another 3 % let a row
       see 6 %.
     - serious
     - The 3 % or 0.15 ps is split: 2 % or 0.1 ps for the sigma from the interpolated sensitivities,
       1 % or 0.05 ps for the written table.
     - The two centre checks of ``reports/cells.md`` and ``test_centre_just_past_each_allowance_misses``.
   * - R8
     - At the cost per copy-state of the first build, CI with more cells and ``make lib`` with the
       whole library would not fit their budgets.
     - serious
     - Costs measured and projected in ``doc/budget.rst`` before cells are added. Runs of one state and
       edge share a netlist, windows end after the output edge, and probes run only on the kit's index.
     - ``doc/budget.rst``.
   * - C8
     - ``offset_*`` and ``geometry_*`` averaged the two samples' signed worst errors, so that opposite
       signs cancelled.
     - serious
     - Both post scripts print the magnitude of the worst error, and the rows hold it below 10 with no
       lower bound.
     - ``test_offset_figure_just_past_or_inside_the_bound`` and
       ``test_geometry_figure_is_the_larger_magnitude_of_opposite_errors`` in ``tests/test_mismatch.py``.
   * - C9
     - Tests could not see the faults they guarded. The window rule was tested in one order of the
       edges only, the bilinear lookup only at equal shares on a linear table, and the end-interval
       coverage of the ``lvf_*`` points against the kit's index.
     - minor
     - Tests of the window with the rise slower and with the fall slower, of the lookup at unequal
       shares and in the last interval of both axes on a table with a cross term, and of the coverage
       against the refined indexes of the built tables.
     - ``test_window_of_each_edge_and_of_both`` in ``tests/test_cells.py``,
       ``test_window_follows_the_step_rule_rounded``, ``test_bilinear_with_a_cross_term_by_hand`` and
       ``test_bilinear_is_exact_on_a_cross_term`` in ``tests/test_refine.py``, and
       ``jetty_sigma.build_checks``, which holds the end intervals that the rows reach against the
       refined indexes of every build (``tests/test_build_checks.py``).
   * - C10
     - Documents gave figures that no run held: a step time read from another run's report, lvf
       figures from before a change of every bench, fault comments with shares and sigmas of no report,
       a script named ``jetty_sigma/py``, and a post script that accepted a missing ``SIGNOFF_VDD``.
     - minor
     - Every figure of ``doc/`` and ``reports/`` names the run that made it, the device report names
       its module, and ``lvf.bench_run`` fails without ``SIGNOFF_VDD``.
     - ``doc/budget.rst``, ``test_bench_run_needs_the_corner_supply`` in ``tests/test_lvf.py`` and
       ``test_tiny_grid_builds_whole_tables`` in ``tests/test_devices.py``.
   * - C11
     - The driver edge into four inverter inputs slowed to a plateau partway through its swing, and
       its ten points differed widely in slope. At slow inputs and light loads the transition
       sensitivities changed too steeply across slew and load for any index to meet the allowance.
     - serious
     - The driver drives one inverter input and 40 fF, measured at 51 shares.
     - ``Input edge`` in ``doc/cells.rst``, ``test_fresh_comparison_picks_the_chosen_edge`` and
       ``test_driver_constant_matches_its_measurement`` in ``tests/test_edge.py``.
   * - C12
     - Held on the sigma of the difference between interpolated and direct derivatives, the
       sensitivity check adds up the small errors of every one of the 4T terms. On
       ``sg13g2_nor3_1`` B.A=0.C=0 it still missed just past its allowance after six refinements, at a
       new centre each round, while the sigma itself met its allowance.
     - minor
     - The check is held on the sigma that the interpolated derivatives give, which the 2 % share of
       the sigma budget bounds. The report gives the sigma of the difference at each worst centre.
     - ``test_sensitivity_judge_holds_the_sigma_not_each_term`` in ``tests/test_cells.py`` and the
       worst centres of ``reports/cells.md``.
   * - C13
     - Loading the models and 25 copies of ``sg13g2_nor3_1`` took as long as a run, and a probe of 40
       points in one netlist stepped all 80 copies at the step of the slowest.
     - minor
     - Up to six runs of one state and edge share a netlist, with loads and sources altered between
       runs, and the probe runs one copy on each edge for each point.
     - ``test_runs_sharing_a_netlist_equal_netlists_of_their_own`` in ``tests/test_cells.py``.
   * - C14
     - ngspice 45 solved the ``lvf_*`` benches of 2000 copies with Sparse 1.3, its default, and the
       CI run at commit 77f3542 ended over the hard limit of 60 minutes, as the budget page records.
     - serious
     - Every ``lvf_*`` bench asks for KLU. Both are direct solvers of the same equations, and on twenty
       copies a set of the ``sg13g2_nor3_1`` bench they give the same delays and transitions.
     - ``test_klu_and_sparse_give_the_same_copies`` in ``tests/test_lvf.py`` and the CI run in
       ``doc/budget.rst``.
   * - C15
     - The CI run refined the indexes of its three states from the kit's axes in every run, which cost
       every round of their refinement. With the ``lvf_*`` benches of both input edges, the CI run at
       commit 875bf65 ended past its budget, as the budget page records.
     - serious
     - CI starts every index from those of the whole build of ``make lib``, committed as
       ``benches/cell_indexes.json``, so that a met index costs one check. ``make lib`` fails when the
       committed file differs from its build.
     - ``test_start_indexes_fail_on_a_missing_or_garbled_file`` and
       ``test_start_index_point_just_off_the_kit_point`` in ``tests/test_cells.py``,
       ``tests/test_cell_indexes.py`` and the CI run in ``doc/budget.rst``.

Faults found while building sg13g2_buf_8 and sg13g2_mux2_2
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - D1
     - One state of sg13g2_mux2_2 costs far more ngspice time on the indexes of ``make lib`` than a
       state of the other CI cells, since each of its whole sensitivity netlists holds 49 copies of a
       two-stage cell. With it the CI run projects past its budget on two cores.
     - serious
     - sg13g2_mux2_2 is built and signed off by ``make lib`` but stays out of the CI run, and
       ``signoff/pending`` holds ``unbuilt:ci:sg13g2_mux2_2`` until the cost of the runs is cut. The
       screen of ``reports/cells.md`` leaves 2 to 6 of its 12 transistors out of each state and input
       edge, each below 0.1 % of every variance at the five screen points.
     - ``test_ci_cells_are_the_ci_list`` in ``tests/test_lvf.py``; ``jetty_sigma.build_checks``, which
       on the whole build of ``make lib`` requires the CI configuration to hold the swap arc of
       sg13g2_mux2_2 as its one row of that cell, or the pending row ``unbuilt:ci:sg13g2_mux2_2`` to
       name it (``test_ci_without_the_cell_needs_a_pending_row_naming_the_swap_arc`` in
       ``tests/test_build_checks.py``); and the projection of the run-time budget.
   * - D2
     - The ``lvf_*`` rows of sg13g2_nand2_1 reached no point of the first interval of its refined
       load index, and those of sg13g2_nor3_1 neither that interval nor the last slew interval, although
       the rows of the configuration as a whole reached both.
     - minor
     - Two rows, ``lvf_sg13g2_nand2_1_A_B_1_light_mid`` and ``lvf_sg13g2_nor3_1_B_A_0_C_0_light_slow``.
     - ``jetty_sigma.build_checks``, which on the whole build of ``make lib`` requires the main rows of
       every cell to reach the first load interval and the last slew interval of both its Liberty
       indexes, and a cell whose rows miss either of the other two ends to be named in the pending row
       ``unbuilt:rows:lvf_end_intervals``, with its cases in ``tests/test_build_checks.py``.
   * - D3
     - A fault that doubles the length of XN1 of sg13g2_buf_8 in the netlist copy moves the nominal
       tables, which no ``lvf_*`` row judges, since the rows judge the sigma tables alone.
     - minor
     - The fault waits for the Liberty step, whose ``arcs`` check compares the nominal tables with
       signoff's own runs of the kit's cell and must fail on it. Its build and its limited rebuild
       are kept, no signoff configuration runs it yet, and ``signoff/pending`` holds it as
       ``unbuilt:fault:buf_8_length_doubled``. The netlist check fails on the tree that it leaves.
     - ``test_length_fault_rebuilds_at_the_point_of_its_row`` in ``tests/test_lvf.py`` and
       ``test_copy_with_one_length_edited_is_a_cache_miss_and_changes_the_delay_table`` in
       ``tests/test_edited_netlist.py``.
   * - D4
     - A deck built from a cell that was prepared before its netlist copy lost the ``l=`` of a device
       ran without an error, and ngspice took its default length. The step itself prepares every cell
       from its copy at the start of each run, so that a run of the step could not see this.
     - minor
     - Every deck that includes the copy first compares it with the text that the cell was prepared
       from, and fails where the two differ or the copy is gone.
     - ``test_deck_of_a_cell_prepared_before_its_copy_changed_fails`` and
       ``test_copy_with_no_length_on_the_output_nmos_fails_before_any_run`` in
       ``tests/test_edited_netlist.py``.
   * - D5
     - A rerun of the whole cell step for one cell does not fit a fault of the CI run.
     - minor
     - ``--around SLEW_NS:LOAD_PF`` cuts the start indexes down to what the tables read at one point,
       where the monotone cubic on the cut index gives the value of the whole index within 1e-12.
     - ``test_cubic_on_the_cut_index_equals_that_on_the_whole``,
       ``test_around_keeps_the_bracket_and_its_neighbours`` and
       ``test_limited_start_covers_the_liberty_brackets_of_both_edges`` in ``tests/test_cells.py``.

Faults found while building sg13g2_xnor2_1 and sg13g2_a221oi_1
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - E1
     - The library's cell step projected far past the budget of ``make lib``, and sg13g2_a221oi_1,
       with 21 states of 41-copy netlists, took the most of it.
     - serious
     - Two cuts of the method. The copies of a transistor that the side inputs hold off, found by whole
       netlists at the middle and corners of the kit's index, are left out of that state's netlists,
       and the cell windows end 1.25 delays and slews after the input's 50 % point instead of 2. The
       budget page gives the gain of each and the time that remains.
     - ``test_cut_netlist_against_the_whole_netlist``, ``test_window_against_the_longer_window`` and the
       cases of ``held_off`` in ``tests/test_cut.py``; the second simulation of the kept transistors
       against the whole netlist in every state at a point of the kit's index that the screen does not
       run, and ``test_transistors_left_out_were_screened_below_their_share`` in
       ``tests/test_cells.py``.
   * - E2
     - A second process that ran ngspice in the same build root shared the worker folders of the cell
       step. The cell step failed on a waveform file that the other process had cleared away.
     - minor
     - The runner holds a lock on the run folders of its build root while it simulates, and a second
       runner fails at once with a message. A run that only reads the cache needs no hold.
     - ``test_second_runner_on_one_build_root_fails`` in ``tests/test_spice.py``.
   * - E3
     - The Liberty indexes of sg13g2_xnor2_1 still missed at 30 and 18 centres, by up to 2.31
       allowances, when the next refinement would have passed 32 points on an axis, so the cell was left
       out of the tables. The refinement checks of ``reports/cells.md`` give these centres.
     - minor
     - The Liberty index may grow to 48 points on an axis. The cell meets both indexes at 34 × 40 and
       42 × 43 points in ``reports/cells.md``, the second after the sixth and last refinement. No bound
       changed.
     - The refinement checks of ``reports/cells.md`` and
       ``test_every_table_handed_on_met_its_interpolation_bound`` in ``tests/test_cells.py``, which
       ``make lib`` runs on its whole build.
   * - E4
     - The kit's Liberty gives the function of sg13g2_xnor2_1 as ``!(A^B)``. The expression reader of
       the tests knew no exclusive or, so the test that holds the main rows to every arc state of the
       kit's functions failed as soon as it ran on a whole build.
     - minor
     - ``logic.evaluate`` reads ``^``, bound after inversion and before and, as Liberty binds it.
     - ``test_exclusive_or_binds_after_inversion_and_before_and`` and
       ``test_garbled_exclusive_or_fails`` in ``tests/test_logic.py``,
       ``test_senses_of_the_built_states_follow_the_cofactors`` in ``tests/test_cells.py`` on the build
       of ``make lib``, and ``jetty_sigma.build_checks``, which on that build requires a row for every
       arc state of every cell.

Faults found while building the power part of the cell step
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - W1
     - In a run of the cell step on sg13g2_inv_1 under the trapezoidal method, the supply and input
       currents kept ringing from point to point, changing sign, for nanoseconds after the output had
       settled at its rail. The settle check could not tell the ringing from a current that still
       flows, and failed on a settled run.
     - serious
     - The energy decks integrate by Gear's method, under which the same run settles onto the leakage
       of the final vector, and its internal energy stays within the noise of the step.
     - ``test_supply_settle_limit``, ``test_input_settle_limit`` and
       ``test_a_supply_current_that_outlasts_the_window_fails`` in ``tests/test_power.py``, and the
       noise and window checks of every cell.
   * - W2
     - The internal energy of the falling output of sg13g2_inv_1 is negative at a fast input, where
       the input pushes more charge back into the supply through the PMOS gate than the short circuit
       draws, and positive at a slow one. A bound of 5 % of each edge's own energy could not be met
       near the zero between.
     - serious
     - Each edge's internal energy is held to 5 % of the arc's internal energy over a cycle, the
       magnitudes of the rising and the falling edge added, or to the floor. The power index of
       sg13g2_inv_1 then meets its bound at 7 × 8 points in ``reports/cells.md``.
     - ``test_floor_judge_energy_allowance`` and ``test_floor_judge_holds_each_row_to_its_own_cycle``
       in ``tests/test_power.py``, and the ``energy_*`` rows of both configurations.
   * - W3
     - In a run of the cell step on sg13g2_inv_1, the hand check of the pin capacitance against an AC
       run read far below the charge over swing, because the AC deck left the cell's ground port on a
       net with no source.
     - minor
     - The AC deck ties the ground port to its own source. The AC run at mid-rail, with the output
       driven in antiphase, then reads 3.719 fF against 3.749 fF of charge over swing, 0.81 % below, in
       the hand checks of ``reports/cells.md``.
     - The hand checks of sg13g2_inv_1 in ``reports/cells.md`` and
       ``test_power_second_simulations_are_met`` in ``tests/test_cells.py``.
   * - W4
     - In sg13g2_nor3_1 A.B=0.C=0 at 18.6 ps and 1 fF a window of eight output transitions after the
       edge ended before the supply current had settled, and the run failed its settle check. The node
       between the PMOS of A and that of B ends its swing below threshold and draws its charge in equal
       shares per decade of time.
     - serious
     - Every energy window holds on for 5 ns at least, and the settle check takes the current at its
       end to fall as 1/t, the slowest way a node settles, over as long again as the window after the
       input, against the allowance of the arc's internal energy at the point over both edges.
     - ``test_supply_settle_limit`` in ``tests/test_power.py`` and the window check of every cell, at
       most 0.41 of half the allowance in ``reports/cells.md``.
   * - W5
     - In the hand checks of ``reports/cells.md`` the off current of the NMOS of sg13g2_inv_1 at
       VGS = 0 and VDS = VDD is 16.23 pA, while the cell draws 33.88 pA from its supply with the input
       low, 2.09 times as much. A hand check against the NMOS alone would fail by a factor of 2.
     - minor
     - The other 17.65 pA is the gate current of the PMOS at VGS = −VDD, which flows from the cell's
       supply into the driver of its input and so belongs to the cell's leakage. The hand check adds
       both single-device currents, which then agree with the cell within 0.01 %.
     - The hand checks of sg13g2_inv_1 in ``reports/cells.md``.

Findings on the landed cell step
--------------------------------

G1 to G7 were found by reading the cell step as it had landed for the seven cells, before its power
part. R9 to R13 are further cases raised against the cell step as built, on the CI budget, the library
that CI can time, the projection of the main job and the windows of the energy runs. A row whose part comes later names the step that will carry it, and
the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - G1
     - ``make lib`` could not fail on the cell step's own checks. A missed second simulation, window
       check, cut check or power check was written to the report and the build went on.
     - serious
     - ``jetty_sigma.build_checks`` runs after the cell step, in ``make lib`` with ``--whole`` and the
       CI configuration for the swap arc, and in ``make check`` on the CI configuration. It fails on a
       missed second simulation, window check, cut check or power check, on tables of an edited netlist
       copy, and on a cell left out of the tables without a ``missed:`` row of ``signoff/pending`` that
       names it.
     - ``tests/test_build_checks.py`` with its cases in ``tests/cases/build_checks``, and
       ``test_build_checks_fail_on_a_planted_second_simulation_miss``, which applies
       ``tests/cases/planted/second_simulation_read_high.patch`` to a copy of the package, runs the cell
       step of ``make check`` from its cache and requires the build checks to fail on every CI cell.
   * - G2
     - Tests never reached a verdict. Checks over the whole build stood as strict expected failures
       that CI cannot decide, or as tests that the CI build could not feed.
     - serious
     - ``jetty_sigma.build_checks`` holds the reach of the rows to the end intervals, over a
       configuration and, for each cell, the first load interval and the last slew interval, and it
       requires the pending row ``unbuilt:rows:lvf_end_intervals`` to name each cell whose rows miss
       either of the other two ends. It also holds the states that the rows judge and the swap arc. The
       strict expected failures are gone. The two tests of sg13g2_a221oi_1 and sg13g2_xnor2_1 carry the
       marker ``whole`` and run in the pytest of ``make lib`` only. A missing ``reports/lvf_rows.md``
       fails ``benches/make_lvf_benches.py --check``.
     - ``tests/test_build_checks.py``, ``test_lvf_rows_have_their_form`` and
       ``test_generator_check_refuses_a_missing_report`` in ``tests/test_lvf.py``.
   * - G3
     - An edited or stale netlist copy was used without a word, and its tables could reach a library
       as the kit's cell.
     - serious
     - ``netlists.compare`` and ``python -m jetty_sigma.netlists --check`` hold each copy against the
       kit's text. Each cell records the result as ``netlist`` in its meta record and as the array
       ``netlist_copy_equal``, and the cell report gives it in its section Netlist copies. ``make check``
       runs the check on the CI cells, and ``jetty_sigma.build_checks`` fails on tables from an edited
       copy.
     - ``tests/test_netlists.py``.
   * - G4
     - Reports and the budget page cited runs that no file held.
     - minor
     - The cache keeps the ngspice time of each result (``spice.cost``, ``report.cached_time``), and
       the reports give the time of cached results beside that of fresh runs. A step refuses
       ``--report`` from a tree with changes outside ``reports/`` (``cli._clean_tree``). Every figure of
       ``doc/`` and ``signoff/pending`` that no report or test held was removed or tied to one, and run
       times stand on the budget page, which gives 60 minutes for CI where it runs and records the
       two-core time at every change.
     - ``test_cache_keeps_the_ngspice_time`` and
       ``test_result_cached_without_its_time_counts_as_unrecorded`` in ``tests/test_spice.py``,
       ``tests/test_report.py``, ``test_finger_figures_are_those_measured`` in ``tests/test_devices.py``,
       and ``test_copies_follow_the_prediction_at_total_width`` and
       ``test_prediction_at_finger_width_lies_far_outside`` for XN1 and XP1 in ``tests/test_fingers.py``.
   * - G5
     - Test cases were missing at the limits and in both orders of a worst, least or greatest.
     - minor
     - The cases were added. They found that ``refine.split_axes`` took a missing side value without
       complaint and that ``cells.liberty_value`` accepted a value that is not finite. The first now
       raises ``RefineError`` and the second refuses the value.
     - ``tests/test_limits.py``, ``test_kink_at_and_one_past_the_limits``,
       ``test_check_takes_the_worst_centre_in_both_orders`` and
       ``test_split_axes_with_one_side_alone`` in ``tests/test_refine.py``, and
       ``test_cubic_reads_curvature_and_a_cross_term`` in ``tests/test_lookup.py``.
   * - G6
     - The tests kept their inputs beside the code, with no ``tests/cases`` or ``tests/fixtures``.
     - minor
     - The inputs are in ``tests/cases/TOPIC/``, and the kit excerpt
       ``tests/fixtures/models/sg13g2_moslv_mismatch.lib`` has a README that names the kit file and its
       version.
     - ``test_model_excerpt_is_a_copy_of_the_kit_file`` in ``tests/test_mismatch.py``.
   * - G7
     - ``jetty_sigma.pending`` checked only the second part of a key for ``interpolation``, so the
       accuracy gate could stand on the list under a longer key.
     - serious
     - Every part of the key after its prefix is checked.
     - ``test_interpolation_in_a_later_part_fails`` in ``tests/test_pending.py``.
   * - R9
     - CI on two cores cannot hold sg13g2_mux2_2 and its swap fault beside the other steps, since a
       fault reruns its row's two samples one after the other.
     - serious
     - The CI budget is that of the machine where CI runs. The two-core time is measured at every
       change of the run's content and recorded on the budget page, a run past 60 minutes stands in
       ``signoff/pending`` with its time, and one past 100 minutes blocks the change. sg13g2_mux2_2 and
       its swap row join the CI run with the swap fault of the Liberty step.
     - The measured runs of the budget page, the pending rows ``unbuilt:ci:sg13g2_mux2_2`` and
       ``unbuilt:fault:mux2_rise_fall_sigma_swapped``, and the swap check of
       ``jetty_sigma.build_checks``.
   * - R10
     - A library of one state of each CI cell cannot time a path. Where a pin has no arc, OpenSTA
       finds no path through it and reports a wrong arrival with no warning.
     - serious
     - The library of all built cells is committed under ``liberty/``, held to the build of
       ``make lib`` by signoff's ``rebuilt`` check, and the path view reads it. The Liberty step and the
       path view carry it, and both stand in ``signoff/pending`` as
       ``unbuilt:liberty:sg13g2_sigma_typ_1p20V_25C`` and ``unbuilt:step:path``.
     - The ``rebuilt`` check and the path rows, with those steps.
   * - R11
     - With the whole library written only under ``build/``, nothing tied the CI library to the
       product, and ``rebuilt`` on the CI library would only compare one CI output with an earlier one.
     - serious
     - The committed whole library is the input of a test that holds every timing group of the CI
       library to it within 1 % or 0.5 ps, in CI. The Liberty step carries it, and it stands in
       ``signoff/pending`` as ``unbuilt:liberty:sg13g2_sigma_typ_1p20V_25C``.
     - That test, with the Liberty step.
   * - R12
     - The projection of ``make lib`` left out its largest term, the spec check of its Monte Carlo
       rows.
     - serious
     - Every projection of ``make lib`` includes its spec check.
     - The projections of the budget page and the pending row ``missed:budget:make_lib``.
   * - R13
     - A timing window ends soon after the output's last crossing, while the charge of a large load
       still flows, so the internal energy read from it falls far outside signoff's factor of 1.35.
     - serious
     - Energy and pin charge come from windows that run until the supply current has settled, and the
       settle check and the window check of three times the length hold them.
     - ``test_supply_settle_limit`` and ``test_a_supply_current_that_outlasts_the_window_fails`` in
       ``tests/test_power.py``, the window check of every cell in ``reports/cells.md``, and the
       ``energy_*`` rows of both configurations.
