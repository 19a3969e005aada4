#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

from jetty_sigma import mismatch, spice


def main(argv):
    if len(argv) != 2:
        print("usage: offset_error.py CONSTANTS_FOLDER", file=sys.stderr)
        return 2
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        print("offset_error.py: SIGNOFF_SEED is not set, so this run drew no mismatch", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "run.sp"
    device, found = mismatch.parse_pairs_deck(deck.read_text())
    if len(found) != 1 or (found[0][0].width, found[0][0].length) != mismatch.OFFSET_SIZE:
        raise mismatch.MismatchError(f"{deck}: an offset bench holds the {mismatch.OFFSET_SIZE[0]:g} x "
                                     f"{mismatch.OFFSET_SIZE[1]:g} um pairs alone")
    geometry, instances = found[0]
    constants = mismatch.Constants.load(Path(argv[1]) / "constants.json")
    a_vt, a_beta = constants.pelgrom(device)
    gate, first, second = mismatch.read_pairs(spice.parse_table(folder / "pairs.txt", deck), device, instances,
                                              str(deck))
    offsets = mismatch.offsets(gate, first, second, where=str(deck))
    sigma = np.std(offsets, axis=1, ddof=1)
    law = mismatch.offset_law(a_vt, a_beta, mismatch.OFFSET_GM_ID, geometry.area)
    errors = (law - sigma) / sigma
    print(f"sample_seed = {int(seed)}")
    print(f"pairs = {len(instances)}")
    for target, value, expected in zip(mismatch.OFFSET_GM_ID, sigma, law):
        label = f"{target:g}".replace(".", "p")
        print(f"sigma_vos_mv_gmid{label} = {value * 1e3:.5g}")
        print(f"sigma_vos_uncertainty_mv_gmid{label} = {value * 1e3 / math.sqrt(2 * len(instances)):.3g}")
        print(f"law_mv_gmid{label} = {expected * 1e3:.5g}")
    error, index = mismatch.signed_worst(errors)
    print(f"{device}: worst σ(VOS) error {error:+.2%} at gm/ID = {mismatch.OFFSET_GM_ID[index]:g}, "
          f"{len(instances)} pairs, seed {seed}", file=sys.stderr)
    print(f"offset_error_pct = {error * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
