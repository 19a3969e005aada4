#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

from jetty_sigma import mismatch


def main(argv):
    run = mismatch.bench_run(argv, os.environ, "offset_error.py")
    if len(run.found) != 1 or (run.found[0][0].width, run.found[0][0].length) != mismatch.OFFSET_SIZE:
        raise mismatch.MismatchError(f"{run.deck}: an offset bench holds the {mismatch.OFFSET_SIZE[0]:g} x "
                                     f"{mismatch.OFFSET_SIZE[1]:g} um pairs alone")
    geometry, instances = run.found[0]
    a_vt, a_beta = run.constants.pelgrom(run.device)
    gate, first, second = mismatch.read_pairs(run.columns, run.device, instances, str(run.deck))
    offsets = mismatch.offsets(gate, first, second, where=str(run.deck))
    sigma = np.std(offsets, axis=1, ddof=1)
    law = mismatch.offset_law(a_vt, a_beta, mismatch.OFFSET_GM_ID, geometry.area)
    errors = (law - sigma) / sigma
    print(f"sample_seed = {run.seed}")
    print(f"pairs = {len(instances)}")
    for target, value, expected in zip(mismatch.OFFSET_GM_ID, sigma, law):
        label = f"{target:g}".replace(".", "p")
        print(f"sigma_vos_mv_gmid{label} = {value * 1e3:.5g}")
        print(f"sigma_vos_uncertainty_mv_gmid{label} = {value * 1e3 / math.sqrt(2 * len(instances)):.3g}")
        print(f"law_mv_gmid{label} = {expected * 1e3:.5g}")
    error, index = mismatch.absolute_worst(errors)
    print(f"{run.device}: worst σ(VOS) error {errors[index]:+.2%} at gm/ID = {mismatch.OFFSET_GM_ID[index]:g}, "
          f"{len(instances)} pairs, seed {run.seed}", file=sys.stderr)
    print(f"offset_error_pct = {error * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
