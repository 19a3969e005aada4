#!/usr/bin/env python3
import os
import sys

from jetty_sigma import lvf


def main(argv):
    run = lvf.bench_run(argv, os.environ, "lvf_error.py")
    lines = lvf.report_lines(run)
    print("\n".join(lines[:-1]), flush=True)
    print(lvf.summary(run), file=sys.stderr, flush=True)
    print(lines[-1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except lvf.LvfError as error:
        print(f"lvf_error.py: error: {error}", file=sys.stderr)
        sys.exit(1)
