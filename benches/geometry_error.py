#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

from jetty_sigma import mismatch, spice


def main(argv):
    if len(argv) != 2:
        print("usage: geometry_error.py CONSTANTS_FOLDER", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        print("geometry_error.py: SIGNOFF_SEED is not set, so this run drew no mismatch", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "run.sp"
    device, found = mismatch.parse_pairs_deck(deck.read_text())
    constants = mismatch.Constants.load(Path(argv[1]) / "constants.json")
    columns = spice.parse_table(folder / "pairs.txt", deck)
    print(f"sample_seed = {int(seed)}")
    for geometry, instances in found:
        gate, first, second = mismatch.read_pairs(columns, device, instances, str(deck))
        vth, beta = mismatch.extract(gate, first, second, f"{deck} {geometry.name}")
        spread = mismatch.Spread.of(vth, beta)
        predicted = constants.predict(geometry)
        errors = [(predicted[0] - spread.sigma_vth) / spread.sigma_vth,
                  (predicted[1] - spread.sigma_beta) / spread.sigma_beta]
        share = 1 / math.sqrt(2 * spread.pairs)
        name = geometry.name
        print(f"pairs_{name} = {spread.pairs}")
        print(f"sigma_vth_mv_{name} = {spread.sigma_vth * 1e3:.5g}")
        print(f"sigma_vth_uncertainty_mv_{name} = {spread.sigma_vth * 1e3 * share:.3g}")
        print(f"predicted_sigma_vth_mv_{name} = {predicted[0] * 1e3:.5g}")
        print(f"sigma_beta_pct_{name} = {spread.sigma_beta * 1e2:.5g}")
        print(f"sigma_beta_uncertainty_pct_{name} = {spread.sigma_beta * 1e2 * share:.3g}")
        print(f"predicted_sigma_beta_pct_{name} = {predicted[1] * 1e2:.5g}")
        error, index = mismatch.signed_worst(errors)
        print(f"{device} {name}: σ(ΔVTH) error {errors[0]:+.2%}, σ(Δβ/β) error {errors[1]:+.2%}, "
              f"{spread.pairs} pairs, seed {seed}", file=sys.stderr)
        print(f"error_{name}_pct = {error * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
