"""Decks around the transistor core (netlists/eldring_core.sp) for the blocks and loop benches."""

import sys
from dataclasses import dataclass, field, replace

from eldring import spice

CORE = spice.ROOT / "netlists" / "eldring_core.sp"
PROBES = ["ref_clk", "div16", "late", "phase0"]
PRESET_NODES = ["vmid", "vctl", "xcharge_pump.dump", "xcharge_pump.vsense"]
CELLS = ["ref_buffer", "pfd", "charge_pump", "loop_filter", "vtoi", "bbpd", "dac", "ring", "phase_buffer", "divider", "bias"]


@dataclass
class Setup:
    band: int
    code: float = 128
    pump: int = 4
    stop: float = 10e-9
    max_step: float = 2e-12
    pd_release: float = 0.2e-9
    cp_on_at: float | None = None
    reference: list | None = None
    accumulator: list = field(default_factory=list)
    probes: list = field(default_factory=lambda: list(PROBES))
    measures: list = field(default_factory=list)


RAMP = 50e-12
HIGH = f"pwl(0 0 {RAMP:g} {{vdd}})"


def _level(bit):
    """Source value on an inverted logic input of the core: bit 1 is driven as 0 V.

    Every high level ramps up with the supply, because the run starts from all nodes at 0 V.
    """
    return "0" if bit else HIGH


def _step_source(name, node, at, before, after):
    """A logic input that changes level once, with a 5 ps edge."""
    levels = {"low": "0", "high": "{vdd}"}
    if at is None:
        return f"v{name} {node} 0 " + (HIGH if before == "high" else "0")
    first = f"0 0 {RAMP:g} {levels[before]}" if before == "high" else "0 0"
    return f"v{name} {node} 0 pwl({first} {at:.6g} {levels[before]} {at + 5e-12:.6g} {levels[after]})"


def clock_edges(first, period, count, step_after=None, step=0.0):
    """Rising-edge times of a reference clock, shifted by step from edge step_after on."""
    edges = []
    for index in range(count):
        shift = step if step_after is not None and index >= step_after else 0.0
        edges.append(first + index * period + shift)
    return edges


def reference_pwl(edges, period, vdd, tedge):
    """PWL points of a square reference with these rising edges and 50% duty, each edge tedge long."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise - tedge / 2, 0.0), (rise + tedge / 2, vdd), (fall - tedge / 2, vdd), (fall + tedge / 2, 0.0)]
    return " ".join(f"{time:.6g} {value:.4g}" for time, value in points)


def deck(setup, title="eldring core run"):
    vdd = spice.parameter("vdd")
    lines = [title, spice.header(), spice.netlist(CELLS), f".include {CORE}", ""]
    lines += ["vsupply vdd 0 " + HIGH, "vground vss 0 0", ""]

    # core inputs
    lines.append("* static logic inputs, inverted ahead of the core's kit inverters")
    for bit in range(4):
        lines.append(f"vband{bit} band_n{bit} 0 {_level(setup.band >> bit & 1)}")
    for bit in range(3):
        lines.append(f"vpump{bit} pump_n{bit} 0 {_level(setup.pump >> bit & 1)}")
    lines.append(_step_source("cp_on", "cp_on_n", setup.cp_on_at, "high", "low"))
    if setup.pd_release:
        lines.append(_step_source("pd", "pd_n", setup.pd_release, "low", "high"))
    else:
        lines.append("vpd pd_n 0 " + HIGH)
    if setup.accumulator:
        lines += setup.accumulator
    else:
        code = int(round(setup.code))
        for bit in range(8):
            lines.append(f"vcode{bit} code_n{bit} 0 {_level(code >> bit & 1)}")
    lines.append("")

    # reference through its source impedance
    if setup.reference:
        tedge = spice.parameter("tedge")
        period = 1 / spice.parameter("fref")
        lines.append(f"vreference ref_source 0 pwl({reference_pwl(setup.reference, period, vdd, tedge)})")
    else:
        lines.append("vreference ref_source 0 0")
    lines.append("rreference ref_source ref {rsource}")
    lines.append("")

    ports = ["ref"] + [f"band_n{b}" for b in range(4)] + [f"pump_n{b}" for b in range(3)] + ["cp_on_n", "pd_n"] + \
            [f"code_n{b}" for b in range(8)] + ["ref_clk", "late", "div8", "div16"] + \
            [f"phase{k}" for k in range(8)] + ["vdd", "vss"]
    lines.append("xcore " + " ".join(ports) + " eldring_core")
    lines.append("")

    # preset voltages: vmid's 1 pF would otherwise take about 50 ns to charge from 0 V
    lines.append(".ic " + " ".join(f"v(xcore.{node})={{vdd/2}}" for node in PRESET_NODES))

    lines += [".option method=trap klu", f".tran 1p {setup.stop:.6g} 0 {setup.max_step:.6g} uic"]
    lines += setup.measures
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(f"v({probe})" for probe in setup.probes) + " i(vsupply)",
              "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _with_retry(make, folder, name, max_step):
    """Run a deck; on a time-step collapse run it once more at half the maximum step.

    The collapse comes from the solver, not the circuit, so the finer run stands in its place and the
    log keeps both.
    """
    try:
        return spice.run(make(max_step), folder, name)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: {name} at {max_step * 1e12:g} ps steps stopped on a time-step collapse, "
              f"run again at {max_step * 0.5e12:g} ps", file=sys.stderr)
        return spice.run(make(max_step / 2), folder, name + "_fine")


def simulate(setup, folder, name="core"):
    def make(step):
        return deck(replace(setup, max_step=step))
    figures, log = _with_retry(make, folder, name, setup.max_step)
    waves = spice.read_table(spice.Path(folder) / "waves.txt")
    return waves, figures, log


OSCILLATOR = spice.ROOT / "netlists" / "oscillator.sp"


def _code_sources(codes, changes):
    """Inverted code inputs that step through codes, moving on at each time in changes."""
    lines = []
    for bit in range(8):
        levels = ["0" if code >> bit & 1 else "{vdd}" for code in codes]
        points = [("0", "0"), (f"{RAMP:g}", levels[0])]
        for at, before, after in zip(changes, levels, levels[1:]):
            points += [(f"{at:.6g}", before), (f"{at + 5e-12:.6g}", after)]
        lines.append(f"vcode{bit} code_n{bit} 0 pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")")
    return lines


def oscillator_deck(band, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9):
    """Ring with its buffers, divider and tail feeds at a static band, ring ground read alone.

    The code steps through codes at the times in changes.
    """
    lines = ["eldring oscillator run", spice.header(), spice.netlist(CELLS), f".include {OSCILLATOR}", ""]
    lines += ["vsupply vdd 0 " + HIGH, "vground vss 0 0", "vring_ground ring_vss 0 0", ""]
    for bit in range(4):
        lines.append(f"vband{bit} band_n{bit} 0 {_level(band >> bit & 1)}")
    lines += _code_sources(list(codes), list(changes))
    lines.append(_step_source("pd", "pd_n", pd_release, "low", "high"))
    ports = [f"band_n{b}" for b in range(4)] + ["pd_n"] + [f"code_n{b}" for b in range(8)] + \
        ["div8", "div16"] + [f"phase{k}" for k in range(8)] + ["vdd", "vss", "ring_vss"]
    lines += ["xoscillator " + " ".join(ports) + " oscillator", ""]
    lines += [".ic v(xoscillator.vmid)={vdd/2} v(xoscillator.vctl)={vdd/2}", ""]
    lines += [".option method=trap klu", f".tran 1p {stop:.6g} 0 {max_step:.6g} uic"]
    probes = " ".join(f"v(phase{k})" for k in range(8))
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {probes} v(div16) i(vsupply) i(vring_ground) v(xoscillator.tail)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_oscillator(folder, band, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9):
    _with_retry(lambda step: oscillator_deck(band, codes, stop, changes, step, pd_release), folder, "oscillator",
                max_step)
    return spice.read_table(spice.Path(folder) / "waves.txt")
