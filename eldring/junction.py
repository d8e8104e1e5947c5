"""Junction areas on the device lines of the project's netlists.

    python3 -m eldring.junction cells/dac.sp [...]

writes the areas of netlists/junction.sp into every device line of the named files that lacks them.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULE = ROOT / "netlists" / "junction.sp"
DEVICE = re.compile(r"^N\S*\s", re.I)
NFIN = re.compile(r"\bnfin=(\S+)", re.I)
AREA = re.compile(r"\b([ap][sd]ej)=(\S+)", re.I)


def areas(nfin):
    """The four junction parameters of a device of nfin fins, as the rule gives them."""
    return {"asej": f"{{sd_area({nfin})}}", "adej": f"{{sd_area({nfin})}}",
            "psej": f"{{sd_perimeter({nfin})}}", "pdej": f"{{sd_perimeter({nfin})}}"}


def fault(line):
    """Why a device line does not carry its own junction areas, or None when it does."""
    words = line.split("$")[0]
    nfin = NFIN.findall(words)
    if len(nfin) != 1 or not nfin[0].isdigit():
        return "no single whole nfin"
    given = {}
    for name, value in AREA.findall(words):
        if name.lower() in given:
            return f"{name} given twice"
        given[name.lower()] = value
    wanted = areas(nfin[0])
    missing = [name for name in wanted if name not in given]
    if missing:
        return "no " + ", ".join(missing)
    wrong = [f"{name}={given[name]}" for name in wanted if given[name] != wanted[name]]
    if wrong:
        return ", ".join(wrong) + f" not those of nfin={nfin[0]}"
    return None


def devices(text):
    """(line number, line) of every device line in a netlist's text."""
    return [(number, line) for number, line in enumerate(text.splitlines(), 1) if DEVICE.match(line)]


def annotate(text):
    """The text with the areas written after nfin in every device line that has none."""
    out = []
    for line in text.splitlines(keepends=True):
        nfin = NFIN.search(line) if DEVICE.match(line) else None
        if nfin and not AREA.search(line.split("$")[0]):
            written = " ".join(f"{name}={value}" for name, value in areas(nfin.group(1)).items())
            line = line[:nfin.end()] + " " + written + line[nfin.end():]
        out.append(line)
    return "".join(out)


def main(paths):
    for one in paths:
        path = Path(one)
        path.write_text(annotate(path.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
