"""Sizer timing against an earlier commit"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT

BASELINE = "4c51a48"
DESIGNS = ("cml_driver", "driver_ac_0p6")


def unpack(commit, folder):
    """The committed tree of a commit in a folder of its own, reading this tree's characterisation tables."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", commit], cwd=ROOT, capture_output=True, check=False)
    if archive.returncode:
        raise SystemExit(f"bench-size: git cannot read commit {commit}: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
    tables = ROOT / "build" / "char"
    if not (tables / ".done").exists():
        raise SystemExit("bench-size: the characterisation tables are missing; make char writes them")
    (folder / "build").mkdir()
    (folder / "build" / "char").symlink_to(tables)


def timed(tree, design, core):
    """Seconds of one sizing of a configuration in a tree, on one core, and its last printed line."""
    environment = dict(os.environ, PYTHONPATH=str(tree))
    command = [sys.executable, "-m", "tupcml", "size", f"configs/{design}.toml"]
    started = time.perf_counter()
    run = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True,
                         preexec_fn=lambda: os.sched_setaffinity(0, {core}), check=False)
    seconds = time.perf_counter() - started
    if run.returncode:
        raise SystemExit(f"bench-size: sizing {design} in {tree} failed:\n{run.stderr.strip()}")
    return seconds, run.stdout.strip().splitlines()[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--baseline", default=BASELINE, help="the commit to time against")
    parser.add_argument("--core", type=int, default=None, help="the core to run on (default: the first allowed)")
    args = parser.parse_args(argv)
    core = min(os.sched_getaffinity(0)) if args.core is None else args.core
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    baseline = ROOT / "build" / "bench-size" / args.baseline
    print(f"bench-size: unpacking {args.baseline} into {baseline.relative_to(ROOT)}")
    unpack(args.baseline, baseline)

    # alternate the two trees, so that a change in the machine's speed falls on both
    print(f"bench-size: sizing on core {core}, this tree at {head}{' with changes' if dirty else ''} "
          f"against {args.baseline}")
    print(f"{'configuration':<16} {args.baseline + ' (s)':>14} {head + ' (s)':>14} {'ratio':>7}")
    for design in DESIGNS:
        before, _ = timed(baseline, design, core)
        after, _ = timed(ROOT, design, core)
        print(f"{design:<16} {before:>14.1f} {after:>14.1f} {before / after:>7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
