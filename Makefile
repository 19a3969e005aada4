PYTHON ?= python3
BIN := .venv/bin
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: lib check

CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8 sg13g2_mux2_2 sg13g2_xnor2_1 sg13g2_a221oi_1
# the states that the lvf rows of the CI configuration judge; the whole step does not fit the CI budget
CI_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_buf_8
CI_STATES := sg13g2_inv_1:A sg13g2_nand2_1:A.B=1 sg13g2_nor3_1:A.B=0.C=0 sg13g2_buf_8:A
# CI starts each index from those that make lib refined, so that a met index costs one check
START_INDEXES := benches/cell_indexes.json

$(BIN)/jetty-sigma: pyproject.toml constraints.txt
	$(PYTHON) -m venv .venv
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

# only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN also exits 0
lib: $(BIN)/jetty-sigma
	$(BIN)/jetty-sigma devices --grid full --out build/devices --report reports/devices.md
	$(BIN)/jetty-sigma mismatch --out build/mismatch --report reports/mismatch.md
	$(BIN)/jetty-sigma cells --cells $(CELLS) --out build/cells --report reports/cells.md
	$(BIN)/python -m jetty_sigma.build_checks --cells build/cells --configuration signoff/sg13g2_sigma.toml --whole --ci-configuration signoff/sg13g2_sigma_ci.toml
	$(BIN)/python -m pytest -q -rxX -m built -p no:cacheprovider tests/test_cells.py tests/test_lvf.py
	$(BIN)/python benches/make_lvf_benches.py --check build/cells
	$(BIN)/python benches/make_power_benches.py --check build/cells
	$(BIN)/python benches/make_cell_indexes.py --check build/cells
	$(BIN)/python -m jetty_sigma.pending
	signoff run signoff/sg13g2_sigma.toml | tee build/signoff_main.out
	tail -n 1 build/signoff_main.out | grep -q '^SIGNOFF PASS'

check: $(BIN)/jetty-sigma
	$(BIN)/python -m jetty_sigma.pending
	$(BIN)/jetty-sigma devices --grid ci --out build/ci/devices
	$(BIN)/jetty-sigma mismatch --out build/mismatch
	$(BIN)/jetty-sigma cells --cells $(CI_CELLS) --states $(CI_STATES) --start-indexes $(START_INDEXES) --out build/cells
	$(BIN)/python -m jetty_sigma.netlists --check $(CI_CELLS)
	$(BIN)/python -m jetty_sigma.build_checks --cells build/cells --configuration signoff/sg13g2_sigma_ci.toml
	$(BIN)/python -m pytest -q -rxX -m "not whole"
	signoff run signoff/sg13g2_sigma_ci.toml | tee build/signoff_ci.out
	tail -n 1 build/signoff_ci.out | grep -q '^SIGNOFF PASS'
