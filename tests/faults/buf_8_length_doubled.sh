#!/usr/bin/env bash
# This script is a deliberate test bug, which signoff runs as the build of a fault in a copy of the
# project and never in the project itself. It doubles the length of XN1, the output NMOS of
# sg13g2_buf_8, in the netlist copy of the build, and rebuilds that cell's tables around the point of
# its lvf row from the edited copy.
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
