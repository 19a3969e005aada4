import subprocess
from pathlib import Path


def commit():
    """The checked-out commit, marked dirty when a tracked file other than a report differs.
    make lib writes one report before the next step runs, so reports do not count."""
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                 ":(exclude)reports"], cwd=root, capture_output=True, text=True, timeout=30)
    except OSError:
        return "no git checkout"
    if head.returncode != 0 or status.returncode != 0:
        return "no git checkout"
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def cached_time(run):
    """The ngspice time that the cache kept for the results taken from it, with the count of those
    whose time it did not keep."""
    text = f"{run['cached_seconds']:.0f} s"
    if run["unrecorded"]:
        text += f", with no time kept for {run['unrecorded']} of the {run['cached']} results"
    return text


def run_section(run):
    return ["## Run", "",
            "| Item | Value |", "|---|---|",
            f"| Decks simulated | {run['simulated']} |",
            f"| Decks taken from the cache | {run['cached']} |",
            f"| Wall time of the step | {run['seconds']:.0f} s |",
            f"| ngspice time of the decks simulated, summed over workers | {run['ngspice_seconds']:.0f} s |",
            f"| ngspice time of the cached decks when they were simulated | {cached_time(run)} |", ""]
