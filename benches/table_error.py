#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from jetty_sigma import lookup, points, spice


def main(argv):
    if len(argv) != 2:
        print("usage: table_error.py TABLE_FOLDER", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "run.sp"
    device, width, chosen = points.parse_deck(deck.read_text())
    table = lookup.Table.load(Path(argv[1]) / f"{device}.npz")
    measured = points.read(spice.parse_table(folder / "points.txt", deck), device, len(chosen), width)
    rows = points.errors(table, chosen, measured)
    error, index, name = points.worst(rows)
    point = chosen[index]
    print(f"{device}: worst {name} error {error:+.3%} at L = {point.length:g} um, VGS = {point.vgs:g} V, "
          f"VDS = {point.vds:g} V, VSB = {point.vsb:g} V, of {len(chosen)} points", file=sys.stderr)
    print(f"table_error_pct = {abs(error) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
