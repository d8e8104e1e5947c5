#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of eldring_logic and the cocotb cases around the loop model.

Prints failures, cases and reset_unknown_outputs. A failed case is listed by name and counted; the
exit status is non-zero only when a simulation does not run or does not finish.

    python3 benches/logic.py [--folder build/logic/bench] [--cases lock_tt_250 hold]
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "benches" / "logic"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASE_FOLDER))

from eldring import logic_sim, model, slots  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SEED = 1


def reset_test(folder, rtl):
    """Unknown output bits of eldring_logic after reset with the other inputs unknown or random."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, rtl),
                               str(ROOT / "tests" / "rtl" / "reset_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise logic_sim.SimulationError("iverilog failed on the reset test:\n" + compiled.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or found is None:
        raise logic_sim.SimulationError("the reset test did not finish:\n" + result.stdout + result.stderr)
    return int(found.group(1))


def cases(folder, names, rtl):
    import logic_cases

    names = names or list(logic_cases.CASES)
    unknown = [name for name in names if name not in logic_cases.CASES]
    if unknown:
        raise ValueError(f"no such case: {', '.join(unknown)}")
    folder.mkdir(parents=True, exist_ok=True)
    parameters = {corner: str(ROOT / "tests" / "cases" / f"model_{corner}.json") for corner in CORNERS}
    for path in parameters.values():
        model.Parameters.from_json(path)
    runner = logic_sim.build(folder, model.TRIM_CENTRE, rtl)
    job = {"cases": names, "parameters": parameters, "centre": model.TRIM_CENTRE}
    records = logic_sim.simulate(runner, folder, "logic_cases", "bench_cases", job, CASE_FOLDER, SEED)
    return names, records


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--rtl", help="folder of SystemVerilog to test in place of rtl/")
    parser.add_argument("--cases", nargs="*")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    rtl = sorted(Path(args.rtl).glob("*.sv")) if args.rtl else logic_sim.sources()
    slots.hold_process()
    started = time.process_time()

    try:
        unknown = reset_test(folder / "reset", rtl)
        names, records = cases(folder / "cases", args.cases, rtl)
    except logic_sim.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    failed = []
    for record in records:
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        verdict = "fail" if record["failures"] else "pass"
        print(f"case {record['name']}: {verdict}" + (f" ({figures})" if figures else ""))
        for failure in record["failures"]:
            print("    " + failure.replace(" = ", " is "))
        if record["failures"]:
            failed.append(record["name"])
    missing = names[len(records):]
    for name in missing:
        print(f"case {name}: fail (not run, the simulation stopped)")
    failed += missing

    if failed:
        print("failed cases: " + ", ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"cases = {len(names)}")
    print(f"reset_unknown_outputs = {unknown}")
    children = os.times()
    print(f"cpu time: {time.process_time() - started + children.children_user + children.children_system:.1f} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
