import ast
import math
from pathlib import Path

import pytest

from eldring import junction, spice

ROOT = spice.ROOT
NETLISTS = sorted([*ROOT.glob("cells/*.sp"), *ROOT.glob("netlists/*.sp"), *ROOT.glob("benches/*.sp"),
                   *ROOT.glob("benches/cells/*.sp")])
SOURCES = sorted([*ROOT.glob("eldring/*.py"), *ROOT.glob("benches/*.py"), *ROOT.glob("benches/cells/*.py")])

# BSIM-CMG's defaults, which the kit's cards keep
BOTTOM = 5e-4
SIDEWALL = 5e-10


def python_devices(path):
    """Device lines written as string literals in a Python source, f-string fields read as 0."""
    found, tree = [], ast.parse(path.read_text())
    pieces = {id(part) for node in ast.walk(tree) if isinstance(node, ast.JoinedStr) for part in node.values}
    for node in ast.walk(tree):
        if id(node) in pieces:
            continue
        if isinstance(node, ast.JoinedStr):
            text = "".join(part.value if isinstance(part, ast.Constant) else "0" for part in node.values)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            text = node.value
        else:
            continue
        found += [(node.lineno, line) for _, line in junction.devices(text) if junction.NFIN.search(line)]
    return found


def every_device():
    found = []
    for path in NETLISTS:
        found += [(path, number, line) for number, line in junction.devices(path.read_text())]
    for path in SOURCES:
        found += [(path, number, line) for number, line in python_devices(path)]
    return found


def test_devices_are_found():
    paths = {path for path, _, _ in every_device()}
    assert ROOT / "cells" / "ring.sp" in paths
    assert ROOT / "eldring" / "characterise.py" in paths
    assert len(every_device()) > 600


def test_every_device_carries_the_areas_of_its_own_fins():
    faults = [f"{path.relative_to(ROOT)}:{number}: {junction.fault(line)}"
              for path, number, line in every_device() if junction.fault(line)]
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("line, reason", [
    ("N1 d g s b nmos_lvt l=20n nfin=4", "no asej, adej, psej, pdej"),
    ("N1 d g s b nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)}", "pdej"),
    ("N1 d g s b nmos_lvt l=20n nfin=4 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} "
     "pdej={sd_perimeter(2)}", "nfin=4"),
    ("N1 d g s b nmos_lvt l=20n nfin={n} asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} "
     "pdej={sd_perimeter(4)}", "nfin"),
    ("N1 d g s b nmos_lvt l=20n nfin=4 $ asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} "
     "pdej={sd_perimeter(4)}", "no asej"),
])
def test_fault_names_a_bad_line(line, reason):
    assert reason in junction.fault(line)


def test_annotate_writes_what_the_check_wants():
    text = "N1 d g s b nmos_lvt l=20n nfin=7 $ seven fins\nR1 a b 1k\n"
    written = junction.annotate(text)
    assert junction.fault(written.splitlines()[0]) is None
    assert written.splitlines()[0].endswith("$ seven fins")
    assert junction.annotate(written) == written


@pytest.mark.parametrize("signoff", [False, True])
def test_netlist_starts_with_the_rule_once(signoff, tmp_path, monkeypatch):
    if signoff:
        given = tmp_path / "netlist.sp"
        given.write_text((ROOT / "cells" / "ring.sp").read_text())
        monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = spice.netlist(["ring"])
    rule = junction.RULE.read_text()
    assert text.startswith(rule)
    assert text.count(".func sd_area") == 1


def drain_capacitance(tmp_path, areas):
    """Drain capacitance of one 10-fin device at 1 GHz, drain at 0.35 V, with or without its junction areas."""
    written = " ".join(f"{name}={value}" for name, value in junction.areas(10).items()) if areas else ""
    deck = "\n".join(["one device drain", spice.header(), spice.netlist([]),
                      "vdrain drain 0 dc 0.35 ac 1", "vgate gate 0 0",
                      f"Nprobe drain gate 0 0 nmos_slvt l=20n nfin=10 {written}",
                      ".control", "ac lin 1 1g 1g", "let cdrain = -imag(i(vdrain))/(2*pi*1e9)",
                      "echo \"cdrain = $&cdrain\"", ".endc", ".end"]) + "\n"
    figures, _ = spice.run(deck, tmp_path / ("with" if areas else "without"), "drain")
    assert "cdrain" in figures
    return figures["cdrain"]


def test_areas_add_the_junction_capacitance(tmp_path, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("ELDRING_CORNER", "tt")
    bare = drain_capacitance(tmp_path, False)
    full = drain_capacitance(tmp_path, True)
    area = 10 * 27e-9 * 34e-9
    perimeter = 2 * (10 * 27e-9 + 34e-9)
    at_zero_bias = BOTTOM * area + SIDEWALL * perimeter
    # a reverse bias of 0.35 V leaves a graded junction between 0.6 and 1 of its zero-bias value
    assert 0.6 * at_zero_bias < full - bare < 1.0 * at_zero_bias
    assert math.isfinite(bare) and bare > 0
