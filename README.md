# jetty-sigma

jetty-sigma carries the random mismatch of IHP SG13G2 transistors up to Liberty Variation Format (LVF) sigma tables for sg13g2_stdcell cells. It fits the mismatch of sg13_lv_nmos and sg13_lv_pmos, measures how each transistor of a cell moves every delay and slew, and writes a Liberty library with NLDM and LVF tables that OpenSTA and Yosys read. Every number comes from the project's own ngspice runs on the PDK installed in `$PDK_ROOT/ihp-sg13g2`, and every step can be checked again with ngspice and OpenSTA.

The work is split into five steps that each read only what earlier steps wrote under `build/`: device tables, mismatch constants, cell arcs and sensitivities, Liberty, and a path view. The first three steps are built. The device step sweeps both devices over length, gate, drain and bulk voltage at `typ_1p20V_25C`, extracts gm and Cgg three ways at every point, and writes tables that `jetty_sigma.lookup` and pygmid's `Lookup` read. The mismatch step simulates pairs of both devices under the kit's mismatch models and fits the constants of the kit's own random parameters `delvto`, `factuo`, `w` and `l`. Beside them it reports A_VT and A_β in the Noise and Mismatch chapter's way and checks the chapter's pair offset law. The cell step finds each cell's function and arc states from its kit netlist and measures every edge from a settled cell. It moves the threshold, `factuo`, `w` and `l` of every transistor to get the derivatives of each delay and transition on an index of their own, refined until their interpolation meets its allowance, and computes the sigma of the Liberty tables from them, each with every transistor's share. The delay and transition tables come from one-copy runs on a Liberty index that is refined until bilinear interpolation meets signoff's bound between points. The same step measures pin capacitance as charge over swing, leakage in every input vector and the internal energy of every arc state and default arc, each on a supply of its own and from windows that run until the currents have settled, with passive power for the pin edges that switch no output. It is built for sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_buf_8, sg13g2_mux2_2, sg13g2_xnor2_1 and sg13g2_a221oi_1. The copies of a transistor that the side inputs of a state hold off the path of the edge are left out of that state's sensitivity netlists, where whole netlists at the middle and corners of the kit's index show its share of every variance below 0.1 %. The parts that are not built yet stand in `signoff/pending`, each with its reason.

All simulation goes through one runner, `jetty_sigma.spice`. It gives each worker its own run folder, runs ngspice on one thread, parses results strictly, and caches each result under a hash of the deck and of every file the deck reads. The deck templates are in `jetty_sigma/decks/`.

## Commands

| Command | What it does |
|---|---|
| `make lib` | builds the full device tables and writes `reports/devices.md`, builds the mismatch constants with `jetty-sigma mismatch --out build/mismatch --report reports/mismatch.md`, characterises every state of the built cells with `jetty-sigma cells --cells ... --out build/cells --report reports/cells.md`, runs the build checks of the whole build, runs the tests that read the whole build of the cell step, checks the committed `lvf_*` and power benches and the start indexes against that build, prints the pending list and signs off `signoff/sg13g2_sigma.toml` |
| `make check` | prints the pending list, builds the CI tables, builds the mismatch constants, characterises the states that the CI configuration's `lvf_*` rows judge from the indexes of `make lib` in `benches/cell_indexes.json`, checks the netlist copies of the CI cells against the kit, runs the build checks of the CI configuration, runs the tests but those marked `whole` and signs off `signoff/sg13g2_sigma_ci.toml` |

Both create `.venv` on first use and install the pinned Python packages of `pyproject.toml` and `constraints.txt` into it. `.ci/run` calls `make check`. A single step can be run alone, for example `.venv/bin/jetty-sigma devices --grid ci --out build/ci/devices`, `.venv/bin/jetty-sigma mismatch --out build/mismatch` or `.venv/bin/jetty-sigma cells --cells sg13g2_inv_1 --out build/cells`. A step given `--report` writes its report into `reports/` only from a tree with no change outside `reports/`, so that each report names the commit that wrote it.

The build checks, `python -m jetty_sigma.build_checks`, fail a build whose cell step missed one of its own checks: a second simulation, a window check, the check of the kept transistors against the whole netlist or a power check, tables from a netlist copy that differs from the kit's text, or a cell left out of the tables without a `missed:` row of `signoff/pending` that names it. They also hold the `lvf_*` rows of a configuration to the tables of its build. Each point must lie off every index that the step ran, the rows together must reach the first and the last interval of both axes of each Liberty index, and every state that the build holds must be judged. With `--whole`, as `make lib` runs them, the build must hold every arc state, each cell's rows must reach its first load interval and its last slew interval, its other ends must stand in `signoff/pending`, and the CI configuration must hold the `sg13g2_mux2_2` row whose rise and fall sigmas lie furthest apart, or its pending row must name it. `python -m jetty_sigma.netlists --check CELL ...` compares each netlist copy under `build/netlists` with the cell's subcircuit in the kit.

## Tools

| Tool | Version | Use |
|---|---|---|
| ngspice | 45, with OSDI and KLU | every simulation |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` | models, cell netlists, Liberty header |
| OpenSTA (`sta`) | 3.1 | reading the Liberty and timing paths |
| Yosys | with `abc -liberty` | mapping designs onto the written library |
| `signoff` | as installed | sign-off of both configurations |
| Python | 3.11 or newer | the package, with NumPy, SciPy, pytest and pygmid |

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` and `SIGNOFF PARTIAL` are not, and both make targets fail on them. No release is cut while `signoff/pending` holds a row.

## Documents

The reference manual is in `doc/`. `devices.rst` describes the device step and its tables, `mismatch.rst` the mismatch step and its constants, and `cells.rst` the cell step, its input edge, settled edges, sensitivity netlists, sigma and the refinement of its two kinds of index. `design_review.rst` lists the known faults of the design with the tests that cover them, and `budget.rst` records measured run times. Test inputs that the project writes are kept in `tests/cases/`, and excerpts of the kit in `tests/fixtures/`, each with the kit file and version it comes from. Short reports of real runs are in `reports/`: `devices.md`, `mismatch.md` and `cells.md`, all written by `make lib`. `cells.md` holds every check of the refinement, the transistors left out of the sensitivity netlists of each state with their screened shares, the time of each group of runs and, for every arc state at one middle point, each transistor's share of the delay variance for each parameter. The `capacitance_*`, `energy_*` and `leakage_*` rows of both configurations judge the power figures of the cell step against fresh runs at points that the step never ran, with benches written by `benches/make_power_benches.py`. `lvf_rows.md` is written by `benches/make_lvf_benches.py` with the `lvf_*` benches. It gives the point of each row, the intervals of the Liberty index that hold it and the model sigmas there, and names the `sg13g2_mux2_2` arc whose rise and fall sigmas lie furthest apart.
