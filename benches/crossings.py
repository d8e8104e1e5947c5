#!/usr/bin/env python3
"""The blocks bench and each block's shortest bench at the crossings of benches/crossings.toml.

    python3 benches/crossings.py [ss_cold ...] [--folder build/crossings]

Crossings run one after another. Within a crossing every bench runs side by side, each taking its
simulations' slots as they come free.
"""

import argparse
import os
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldring import spice  # noqa: E402

# the shortest bench of every block that has one; the loop filter is passive and has none
BLOCK_BENCHES = ("ref_buffer", "pfd_reset", "charge_pump", "vtoi", "bbpd", "dac", "ring", "phase_buffer", "divider",
                 "bias")


def crossing_names():
    return [one["name"] for one in tomllib.loads(spice.CROSSINGS.read_text())["crossing"]]


def run(command, folder, name):
    """One bench as its own process; returns (name, exit status, wall seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    start = time.monotonic()
    with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=out, stderr=err).returncode
    return name, status, time.monotonic() - start


def crossing(name, folder):
    """Every bench of one crossing side by side; the names of those that failed."""
    commands = {"blocks": [sys.executable, "benches/blocks.py", "--corner", name, "--folder", str(folder / "blocks")]}
    for bench in BLOCK_BENCHES:
        commands[bench] = [sys.executable, "-m", "eldring.sim", f"benches/cells/{bench}.sp", "--corner", name,
                           "--folder", str(folder / bench)]
    found = {}

    def job(bench):
        found[bench] = run(commands[bench], folder, bench)
        print(f"{name}: {bench} exit {found[bench][1]} in {found[bench][2]:.0f} s", flush=True)

    threads = [threading.Thread(target=job, args=(bench,)) for bench in commands]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    (folder / "summary.txt").write_text(
        "".join(f"{bench} {found[bench][1]} {found[bench][2]:.0f}\n" for bench in commands))
    return [bench for bench in commands if found[bench][1]]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER"):
        print("crossings run outside signoff only", file=sys.stderr)
        return 2
    known = crossing_names()
    names = args.names or known
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"no crossing named {', '.join(unknown)}", file=sys.stderr)
        return 2
    failed = []
    for name in names:
        failed += [f"{name}:{bench}" for bench in crossing(name, Path(args.folder) / name)]
    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
