#!/usr/bin/env python3
import sys
from pathlib import Path

from jetty_sigma import kit, mismatch

HERE = Path(__file__).resolve().parent


def main():
    for device in kit.DEVICES:
        kind = device.rsplit("_", 1)[1]
        benches = {f"offset_{kind}": [mismatch.Geometry(device, *mismatch.OFFSET_SIZE, 1, "offset")],
                   f"geometry_{kind}": mismatch.check_geometries(device)}
        for bench, geometries in benches.items():
            # signoff supplies the models, the temperature and each sample's seed
            header = (f"* written by benches/make_mismatch_benches.py, bench {bench};\n"
                      "* edit jetty_sigma/mismatch.py or the generator and rerun it, never this file")
            (HERE / f"{bench}.sp").write_text(mismatch.pairs_deck_text(device, geometries, mismatch.PAIRS, header))
            print(f"{bench}.sp: {mismatch.PAIRS} pairs at each of " + ", ".join(g.name for g in geometries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
