"""Running ngspice on the kit, in signoff benches and while designing."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from eldring import junction, slots

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "eldring.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT_NETLIST = PDK / "netlist"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|aborted|"
                     r"no such (vector|node)|not found|fatal|simulation interrupted|"
                     r"cannot|could not|failed)", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """Corner table of the locked limits, by name, with the project's crossings of those corners.

    A crossing is its base corner with some of the temperature, supply and parameters replaced. Only a
    name given outside signoff (ELDRING_CORNER) can pick one, since signoff names its own corners.
    """
    data = tomllib.loads(LIMITS.read_text())
    table = {one["name"]: one for one in data["corner"]}
    for crossing in tomllib.loads(CROSSINGS.read_text())["crossing"]:
        if crossing["name"] in table:
            raise ValueError(f"the crossing {crossing['name']} has the name of a corner")
        base = table[crossing["corner"]]
        table[crossing["name"]] = dict(base, name=crossing["name"], crossing=crossing["corner"],
                                       temp=crossing.get("temp", base["temp"]), vdd=crossing.get("vdd", base["vdd"]),
                                       params=dict(base["params"], **crossing.get("params", {})))
    return table


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("ELDRING_CORNER", "tt")


def parameter(name):
    """A corner parameter (vdd, temp or one of params) of the corner in force."""
    env = os.environ.get("SIGNOFF_" + name.upper())
    if env:
        return float(env)
    corner = corners()[corner_name()]
    if name in corner:
        return float(corner[name])
    return float(corner["params"][name])


def bench_folder(bench, corner=None, folder=None):
    """Run folder of a command bench: signoff's own folder, or one under build/ while designing.

    A corner named on the command line counts only outside signoff, which sets its own.
    """
    if corner and not os.environ.get("SIGNOFF_CORNER"):
        os.environ["ELDRING_CORNER"] = corner
    chosen = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner_name()).resolve()
    chosen.mkdir(parents=True, exist_ok=True)
    return chosen


def header():
    """Model, temperature and parameter lines of the corner in force.

    Under signoff the header it wrote is used as it is. While designing, the same
    lines are made from the locked corner table.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    name = corner_name()
    corner = corners()[name]
    lines = [f"* {name}", f".include {PDK / 'models' / 'ngspice' / MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


def _kit_cells(names):
    """Kit standard cells (with their parasitic sub-circuits) used by the given netlist."""
    found, text_out = set(), []
    for flavour in ("R", "L", "SL"):
        wanted = [one for one in names if one.endswith(f"_ASAP7_75t_{flavour}") and one not in found]
        if not wanted:
            continue
        text = (KIT_NETLIST / f"asap7sc7p5t_28_{flavour}.sp").read_text()
        blocks = {}
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.I | re.M | re.S):
            blocks[match.group(1)] = match.group(0)
        for one in wanted:
            if one not in blocks:
                raise SimulationError(f"kit cell {one} not found")
            parts = [body for name, body in blocks.items() if name.startswith(f"PM_{one}%")]
            # the kit writes MOSFET lines; the OSDI model wants N devices and no width
            body = re.sub(r"^M(\S+)", r"NM\1", blocks[one], flags=re.M)
            body = re.sub(r"\s[Ww]=\S+", "", body)
            text_out += parts + [body]
            found.add(one)
    return "\n".join(text_out)


INSTANCE = re.compile(r"^x\S*\s+(.*)$", re.I | re.M)


def used_cells(text):
    """Names of the project's cells that instances in text refer to, with the cells below them."""
    known = {path.stem for path in (ROOT / "cells").glob("*.sp")}
    found, unread = [], [text]
    while unread:
        for match in INSTANCE.finditer(unread.pop()):
            words = [one for one in match.group(1).split() if "=" not in one]
            if words and words[-1] in known and words[-1] not in found:
                found.append(words[-1])
                unread.append((ROOT / "cells" / f"{words[-1]}.sp").read_text())
    return found


def netlist(cells=None, deck=""):
    """Leaf cells for a deck: signoff's netlist when it runs, else the cells it uses with kit cells.

    Either way the junction rule comes first, since every device line of the project takes its areas from it.
    """
    rule = junction.RULE.read_text()
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return rule + Path(given).read_text()
    names = used_cells(deck) if cells is None else cells
    own = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in names)
    used = set(re.findall(r"\b(\w+_ASAP7_75t_(?:R|L|SL))\b", own))
    return rule + own + "\n" + _kit_cells(sorted(used))


def spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n")


def run(deck, folder, name="run", may_fail=None):
    """Run one deck in folder; return (figures, log text).

    Any error raises, except a line that matches the may_fail pattern (a measure that a sweep
    expects to fail where the block stops working).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with slots.held():
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()
           and not (may_fail and re.search(may_fail, line))]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path} (exit {result.returncode}): " + "; ".join(bad[:5]))
    figures = {key: float(value) for key, value in FIGURE.findall(log)}
    return figures, log


def read_table(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds no usable waveform")
    time = data[:, 0]
    # ngspice can repeat a time point at a breakpoint; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, column] for column, name in enumerate(names)}
