#!/usr/bin/env bash
# This script is a deliberate test bug. It must be run in a copy of the project tree that holds a
# build, never in the project itself. It doubles the length of XN1, the output NMOS of sg13g2_buf_8,
# in the netlist copy of that build and rebuilds the cell's tables around the point of its lvf row
# from the edited copy. No signoff configuration runs it yet. It is the fault that signoff's arcs
# check must catch once the Liberty step exists. Until then it serves to measure how far the fault
# moves the tables and the lvf rows of sg13g2_buf_8.
#
# The meta record of the rebuilt tables and the report in build/fault_cells state that they come
# from an edited netlist copy, and python -m jetty_sigma.netlists --check sg13g2_buf_8 fails on it.
# The edit stays in the copy, so every later cell step of that tree uses it until the copy is
# removed.
set -euo pipefail

copy=build/netlists/sg13g2_buf_8.spice
point=0.23:0.36

# double one length
grep -q '^XN1 .* l=130.00n ' "$copy"
sed -i 's/^\(XN1 .*\) l=130\.00n /\1 l=260.00n /' "$copy"
grep -q '^XN1 .* l=260.00n ' "$copy"

# The step swaps in a whole output folder, so the rebuild goes to a folder of its own and only the
# tables of sg13g2_buf_8 are copied over those of the build.
.venv/bin/jetty-sigma cells --cells sg13g2_buf_8 --states sg13g2_buf_8:A --start-indexes benches/cell_indexes.json \
    --around "$point" --out build/fault_cells
cp build/fault_cells/sg13g2_buf_8.npz build/cells/sg13g2_buf_8.npz
