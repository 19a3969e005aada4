#!/usr/bin/env python3
import math
import os
import sys

from jetty_sigma import mismatch


def main(argv):
    run = mismatch.bench_run(argv, os.environ, "geometry_error.py")
    print(f"sample_seed = {run.seed}")
    for geometry, instances in run.found:
        gate, first, second = mismatch.read_pairs(run.columns, run.device, instances, str(run.deck))
        vth, beta = mismatch.extract(gate, first, second, f"{run.deck} {geometry.name}")
        spread = mismatch.Spread.of(vth, beta)
        predicted = run.constants.predict(geometry)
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
        error, _ = mismatch.absolute_worst(errors)
        print(f"{run.device} {name}: σ(ΔVTH) error {errors[0]:+.2%}, σ(Δβ/β) error {errors[1]:+.2%}, "
              f"{spread.pairs} pairs, seed {run.seed}", file=sys.stderr)
        print(f"error_{name}_pct = {error * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
