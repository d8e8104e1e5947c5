"""Seeded threshold offsets on every device of the matched cells.

delvtrand is an instance parameter, and a device line inside a sub-circuit is one instance in every copy of
that sub-circuit. Each instance of a matched cell therefore gets its own copy of the cell, named after its
place in the hierarchy, and every device line of the copy draws its own offset.

A device's offset follows from the seed, the cell, the instance of the cell and the device's own name, so
one seed is one part whichever deck or wrapper holds the cell, as long as the decks keep the product's
instance names.
"""

import hashlib
import re

import numpy as np

SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
KIT_CELL = re.compile(r"_ASAP7_75t_|^PM_", re.I)


class MismatchError(ValueError):
    pass


def _cell(line):
    """Sub-circuit named by an instance line, the last word that is no parameter."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[-1] if len(words) > 1 else None


def joined(lines):
    """Lines with their continuations folded in, so that a device's parameters are on one line."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def offset(seed, cell, instance, device, sigma):
    """One device's offset, the same in every deck that holds it."""
    key = "/".join([str(seed), cell.lower(), instance.lower(), device.lower()]).encode()
    word = int.from_bytes(hashlib.sha256(key).digest()[:8], "little")
    return float(np.random.default_rng([int(seed), word]).normal(0.0, sigma))


def _with_offset(line, value):
    body, mark, comment = line.partition("$")
    if re.search(r"\bdelvtrand\s*=", body, re.I):
        raise MismatchError(f"device already carries an offset: {line.strip()}")
    return f"{body.rstrip()} delvtrand={value:.6e}" + (f" {mark}{comment}" if mark else "")


def apply(text, seed, sigma, cells=None):
    """Text with its own copy of each matched cell per instance, every device of those copies offset.

    Without a list of cells, every sub-circuit that is not a kit cell is matched.

    Returns the new text and the offsets as (instance path, device, volts), in netlist order. Kit cells
    inside a matched cell stay shared and carry no offset.
    """
    if sigma <= 0:
        raise MismatchError(f"sigma {sigma} is not positive")
    blocks = {match.group(1).lower(): match for match in SUBCKT.finditer(text)}
    if cells is None:
        cells = [name for name in blocks if not KIT_CELL.search(name)]
    wanted = {name.lower() for name in cells}
    missing = wanted - set(blocks)
    if missing:
        raise MismatchError("matched cells not in the netlist: " + ", ".join(sorted(missing)))

    def holds(name, seen=()):
        if name in wanted:
            return True
        if name in seen or name not in blocks:
            return False
        body = joined(blocks[name].group(2).splitlines())
        return any(holds(_cell(line).lower(), seen + (name,)) for line in body
                   if line[:1] in "xX" and _cell(line))

    offsets, copies = [], []

    def rewrite(lines, path, matched, cell="", instance=""):
        out = []
        for line in joined(lines):
            kind = line[:1].lower()
            if kind == "x" and _cell(line) and holds(_cell(line).lower()):
                instance, name = line.split()[0], _cell(line)
                where = f"{path}.{instance}" if path else instance
                copy = f"{name}__{where.replace('.', '__')}".lower()
                block = blocks[name.lower()]
                header = block.group(0).split("\n", 1)[0]
                inner = rewrite(block.group(2).splitlines(), where, matched or name.lower() in wanted,
                                name, instance)
                copies.append("\n".join([re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{copy}", header, flags=re.I)]
                                        + inner + [f".ends {copy}"]))
                out.append(re.sub(rf"(\s){re.escape(name)}(\s|$)", rf"\g<1>{copy}\g<2>", line, count=1))
            elif kind == "n" and matched:
                value = offset(seed, cell, instance, line.split()[0], sigma)
                offsets.append((path, line.split()[0], value))
                out.append(_with_offset(line, value))
            else:
                out.append(line)
        return out

    top = SUBCKT.sub("", text).splitlines()
    new_top = rewrite(top, "", False)
    if not offsets:
        raise MismatchError("no matched cell is instantiated outside its own definition")
    kept = "".join(match.group(0) if match.group(0).endswith("\n") else match.group(0) + "\n"
                   for match in SUBCKT.finditer(text))
    title, rest = new_top[0], new_top[1:]
    return "\n".join([title, kept] + copies + rest) + "\n", offsets


def table(offsets):
    """Offsets as text, one device a line."""
    return "".join(f"{path} {device} {value * 1e3:.4f} mV\n" for path, device, value in offsets)
