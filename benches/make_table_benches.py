#!/usr/bin/env python3
import csv
import sys
from collections import defaultdict
from pathlib import Path

from jetty_sigma import devices, points

HERE = Path(__file__).resolve().parent


def main():
    benches = defaultdict(list)
    with open(HERE / "table_points.csv", newline="") as source:
        for row in csv.DictReader(source):
            benches[(row["bench"], row["device"])].append(
                points.Point(float(row["L"]), float(row["VGS"]), float(row["VDS"]), float(row["VSB"])))
    for (bench, device), chosen in sorted(benches.items()):
        # signoff supplies models and temperature, so the deck carries neither
        header = (f"* written by benches/make_table_benches.py from benches/table_points.csv, bench {bench};\n"
                  "* edit those and rerun it, never this file")
        (HERE / f"{bench}.sp").write_text(points.deck_text(device, chosen, devices.WIDTH, header=header))
        print(f"{bench}.sp: {len(chosen)} points of {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
