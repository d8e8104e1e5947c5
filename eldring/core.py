"""Decks around the transistor core (netlists/eldring_core.sp) for the blocks and loop benches."""

import re
import subprocess
import sys
import threading
from dataclasses import dataclass, field, replace

from eldring import slots, spice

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
    pd_holds: list = field(default_factory=list)
    cp_on_at: float | None = None
    reference: list | None = None
    accumulator: list = field(default_factory=list)
    probes: list = field(default_factory=lambda: list(PROBES))
    measures: list = field(default_factory=list)
    code_steps: list = field(default_factory=list)
    vctl: float | None = None
    vctl_offset: float | None = None
    netlist: object = None
    subckt: str = "eldring_core"
    extra: list = field(default_factory=list)
    currents: list = field(default_factory=list)
    initial: dict = field(default_factory=dict)
    marks: list = field(default_factory=list)
    fine_windows: list = field(default_factory=list)
    stop_when: str | None = None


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


def _power_down_source(release, holds):
    """pd_n released at release, then held low over each (entry, exit) of holds; an exit of None holds it low
    to the end."""
    points = [(0.0, "0"), (release, "0"), (release + 5e-12, "{vdd}")]
    for entry, leave in holds:
        points += [(entry, "{vdd}"), (entry + 5e-12, "0")]
        if leave is not None:
            points += [(leave, "0"), (leave + 5e-12, "{vdd}")]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError(f"power-down changes out of order: release {release:g}, holds {holds}")
    return "vpd pd_n 0 pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def deck(setup, title="eldring core run"):
    """Whole-core deck. A setup can hold vctl with a source, to ground or against vmid, step the code at
    given times, or put a derived core netlist (setup.netlist, setup.subckt) in place of
    netlists/eldring_core.sp."""
    vdd = spice.parameter("vdd")
    lines = [title, spice.header(), spice.netlist(CELLS), f".include {setup.netlist or CORE}", ""]
    lines += ["vsupply vdd 0 " + HIGH, "vground vss 0 0", ""]

    # core inputs
    lines.append("* static logic inputs, inverted ahead of the core's kit inverters")
    for bit in range(4):
        lines.append(f"vband{bit} band_n{bit} 0 {_level(setup.band >> bit & 1)}")
    for bit in range(3):
        lines.append(f"vpump{bit} pump_n{bit} 0 {_level(setup.pump >> bit & 1)}")
    lines.append(_step_source("cp_on", "cp_on_n", setup.cp_on_at, "high", "low"))
    if setup.pd_holds:
        lines.append(_power_down_source(setup.pd_release, setup.pd_holds))
    elif setup.pd_release:
        lines.append(_step_source("pd", "pd_n", setup.pd_release, "low", "high"))
    else:
        lines.append("vpd pd_n 0 " + HIGH)
    if setup.accumulator:
        lines += setup.accumulator
    elif setup.code_steps:
        changes = [at for at, _ in setup.code_steps]
        lines += _code_sources([int(round(setup.code))] + [int(code) for _, code in setup.code_steps], changes)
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
    lines.append("xcore " + " ".join(ports) + " " + setup.subckt)
    lines.append("")

    # vctl held for an open-loop run, with the pump off
    if setup.vctl is not None:
        lines += [f"vhold xcore.vctl 0 {setup.vctl:.6g}", ""]
    elif setup.vctl_offset is not None:
        lines += [f"vhold xcore.vctl xcore.vmid {setup.vctl_offset:.6g}", ""]
    lines += setup.extra

    # preset voltages: vmid's 1 pF would otherwise take about 50 ns to charge from 0 V
    initial = {f"xcore.{node}": "{vdd/2}" for node in PRESET_NODES}
    if setup.vctl is not None:
        initial["xcore.vctl"] = f"{setup.vctl:.6g}"
    elif setup.vctl_offset is not None:
        initial["xcore.vctl"] = f"{{vdd/2+{setup.vctl_offset:.6g}}}"
    initial.update(setup.initial)
    lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()))

    if setup.fine_windows:
        lines += _fine_sources(setup.fine_windows, setup.max_step * FINE_FACTOR)
    lines += [".option method=trap klu", f".tran 1p {setup.stop:.6g} 0 {setup.max_step:.6g} uic"]
    lines += setup.measures
    vectors = [f"v({probe})" for probe in setup.probes] + ["i(vsupply)"] + list(setup.currents)
    lines.append(".control")
    if setup.stop_when:
        lines.append(f"stop when {setup.stop_when}")
    lines += ["run", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(vectors), "rusage totcputime",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


REACHED = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when\b", re.M)
INTERRUPTED = re.compile(r"(?i)run simulation interrupted")


def _run_followed(deck_text, folder, name, marks, stopping=False):
    """spice.run, with each mark's text sent to stderr as the transient passes the mark's time.

    ngspice reports the time reached on its output while it runs, which spice.run only reads at the end.
    The same failure rules are applied to the whole log afterwards. With stopping, a run that ngspice
    interrupts because the deck's stop condition was met has not failed.
    """
    folder = spice.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    with slots.held():
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE)
        errors = []
        reader = threading.Thread(target=lambda: errors.append(process.stderr.read()), daemon=True)
        reader.start()
        pending = sorted(marks)
        output, partial = [], ""
        while chunk := process.stdout.read1(65536):
            output.append(chunk)
            *complete, partial = re.split(r"[\r\n]", partial + chunk.decode(errors="replace"))
            for reached in (float(value) for piece in complete for value in REACHED.findall(piece)):
                while pending and reached >= pending[0][0]:
                    print(f"[{name}] {pending.pop(0)[1]}", file=sys.stderr, flush=True)
        process.wait()
        reader.join()
    log = b"".join(output).decode(errors="replace") + b"".join(errors).decode(errors="replace")
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if spice.FAILURE.search(line) and "warning" not in line.lower()]
    if stopping and STOP_MET.search(log):
        bad = [line for line in bad if not INTERRUPTED.fullmatch(line.strip())]
    if process.returncode != 0 or bad:
        raise spice.SimulationError(f"ngspice failed on {path} (exit {process.returncode}): " + "; ".join(bad[:5]))
    figures = {key: float(value) for key, value in spice.FIGURE.findall(log)}
    return figures, log


RETRY_STEPS = (5 / 6, 2 / 3)
FINE_FACTOR = 5 / 6
EDGE_WINDOW = (-10e-12, 40e-12)
COLLAPSE_WINDOW = (-50e-12, 100e-12)
COLLAPSE = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def collapse_time(error):
    """Time at which a run stopped on a time-step collapse, or None for any other failure."""
    found = COLLAPSE.search(str(error))
    return float(found.group(1)) if found else None


def fine_windows(reference, collapses):
    """Windows over the ref_clk crossing of every rising reference edge and around every earlier collapse,
    for a rerun held finer there."""
    windows = [(edge + EDGE_WINDOW[0], edge + EDGE_WINDOW[1]) for edge in reference or []]
    windows += [(at + COLLAPSE_WINDOW[0], at + COLLAPSE_WINDOW[1]) for at in collapses]
    return [(max(start, 2 * RAMP), stop) for start, stop in sorted(windows)]


def _fine_sources(windows, step):
    """Breakpoints every step over each window, on a dummy source, which hold the solver's step to it there.

    The transistor blocks can fail to converge where ref_clk crosses mid-supply (at ff on the first
    reference edge at a 3 ps maximum step), and no solver option that was tried changes that, while a
    finer step passes it. ngspice cuts its step to a tenth after every breakpoint, so each window costs
    about four time points per breakpoint, and the windows are kept short.
    """
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    lines = []
    for index, (start, stop) in enumerate(merged):
        count = int(round((stop - start) / step)) + 1
        points = ["0 0"] + [f"{start + k * step:.9g} {(k % 2) * 1e-3:g}" for k in range(count)]
        lines += [f"vfine{index} fine{index} 0 pwl({' '.join(points)})", f"rfine{index} fine{index} 0 1e9"]
    return lines


def _with_retry(make, folder, name, max_step, run=spice.run):
    """Run a deck; on a time-step collapse run it again held finer around the reference edges and the
    collapse, then also at 5/6 and 2/3 of the maximum step.

    The collapse comes from the solver, not the circuit, so the finer run stands in its place and the
    folder keeps every log. The steps stay close to the first, because a loop run costs about 1.5 times
    as much at 2 ps as at 3 ps, and a collapse at one step says little about a nearby one.
    """
    collapses = []
    try:
        return run(make(max_step, collapses), folder, name)
    except spice.SimulationError as error:
        failure = error
    for index, factor in enumerate((1.0, *RETRY_STEPS)):
        reached = collapse_time(failure)
        if reached is None:
            raise failure
        collapses.append(reached)
        finer = max_step * factor
        print(f"note: {name} stopped on a time-step collapse at {reached * 1e9:.4f} ns, run again at "
              f"{finer * 1e12:g} ps, held finer around the reference edges and the collapse", file=sys.stderr)
        try:
            return run(make(finer, collapses), folder, f"{name}_retry{index + 1}")
        except spice.SimulationError as error:
            failure = error
    raise failure


COSIM_IMAGE = re.compile(r'sim_args=\["([^"]+)"\]')
COSIM_FAILURE = re.compile(r"(?i)unable to open input file|mismatched xspice/co-simulator")


def _check_accumulator(setup):
    """The d_cosim image of the accumulator must sit on a path in lower case.

    ngspice lowers the case of a .model line, quoted strings included, so an image under a folder
    with capitals is not found, and the run goes on with the code stuck at its preset.
    """
    for line in setup.accumulator:
        for image in COSIM_IMAGE.findall(line):
            if image != image.lower():
                raise spice.SimulationError(f"the accumulator image {image} has capitals in its path, which "
                                            "ngspice lowers; run the bench in a folder named in lower case")


def _check_cosim(setup, log):
    if setup.accumulator and (found := COSIM_FAILURE.search(log)):
        raise spice.SimulationError(f"the accumulator did not start in the run: {found.group(0)}")


def simulate(setup, folder, name="core", retry=True):
    """Run a core deck; with retry False a time-step collapse raises instead of running finer."""
    _check_accumulator(setup)
    def make(step, collapses=()):
        if not collapses:
            return deck(replace(setup, max_step=step))
        windows = fine_windows(setup.reference, collapses) + setup.fine_windows
        return deck(replace(setup, max_step=step, fine_windows=windows))

    def followed(text, where, title):
        return _run_followed(text, where, title, setup.marks, stopping=bool(setup.stop_when))
    runner = followed if setup.marks or setup.stop_when else spice.run
    if retry:
        figures, log = _with_retry(make, folder, name, setup.max_step, runner)
    else:
        figures, log = runner(make(setup.max_step), folder, name)
    _check_cosim(setup, log)
    waves = spice.read_table(spice.Path(folder) / "waves.txt")
    return waves, figures, log


OSCILLATOR = spice.ROOT / "netlists" / "oscillator.sp"


def _bus_sources(prefix, width, values, changes):
    """Inverted bus inputs that step through values, moving on at each time in changes."""
    lines = []
    for bit in range(width):
        levels = ["0" if value >> bit & 1 else "{vdd}" for value in values]
        points = [("0", "0"), (f"{RAMP:g}", levels[0])]
        for at, before, after in zip(changes, levels, levels[1:]):
            points += [(f"{at:.6g}", before), (f"{at + 5e-12:.6g}", after)]
        lines.append(f"v{prefix}{bit} {prefix}_n{bit} 0 pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")")
    return lines


def _code_sources(codes, changes):
    """Inverted code inputs that step through codes, moving on at each time in changes."""
    return _bus_sources("code", 8, codes, changes)


def oscillator_deck(band, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9, temperature=None):
    """Ring with its buffers, divider and tail feeds, ring ground read alone.

    The code steps through codes at the times in changes, and so does the band when band is a list of
    the same length. A temperature replaces the corner's own.
    """
    header = spice.header()
    if temperature is not None:
        from eldring.characterise import with_temperature
        header = with_temperature(header, temperature)
    lines = ["eldring oscillator run", header, spice.netlist(CELLS), f".include {OSCILLATOR}", ""]
    lines += ["vsupply vdd 0 " + HIGH, "vground vss 0 0", "vring_ground ring_vss 0 0", ""]
    bands = list(band) if isinstance(band, (list, tuple)) else [band] * len(codes)
    if len(bands) != len(codes):
        raise ValueError(f"{len(bands)} bands for {len(codes)} codes")
    lines += _bus_sources("band", 4, bands, list(changes))
    lines += _code_sources(list(codes), list(changes))
    lines.append(_step_source("pd", "pd_n", pd_release, "low", "high"))
    ports = [f"band_n{b}" for b in range(4)] + ["pd_n"] + [f"code_n{b}" for b in range(8)] + \
        ["div8", "div16"] + [f"phase{k}" for k in range(8)] + ["vdd", "vss", "ring_vss"]
    lines += ["xoscillator " + " ".join(ports) + " oscillator", ""]
    lines += [".ic v(xoscillator.vmid)={vdd/2} v(xoscillator.vctl)={vdd/2}", ""]
    lines += [".option method=trap klu", f".tran 1p {stop:.6g} 0 {max_step:.6g} uic"]
    probes = " ".join(f"v(phase{k})" for k in range(8))
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata waves.txt {probes} i(vring_ground) v(xoscillator.tail)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_oscillator(folder, band, codes, stop, changes=(), max_step=3e-12, pd_release=0.2e-9, temperature=None,
                   prepare=None):
    """Waveforms of one oscillator run, and the simulated time lost in runs that collapsed.

    A run that stops on a time-step collapse is repeated at three quarters of the step, at most twice.
    The collapse comes from the solver at the kit inverters' parasitic nodes, not from the circuit.
    prepare, when given, turns the deck's text into the text that runs (the mismatch bench's offsets).
    """
    lost, step = 0.0, max_step
    for attempt in range(3):
        name = "oscillator" if attempt == 0 else f"oscillator_{attempt}"
        try:
            text = oscillator_deck(band, codes, stop, changes, step, pd_release, temperature)
            spice.run(prepare(text) if prepare else text, folder, name)
            return spice.read_table(spice.Path(folder) / "waves.txt"), lost
        except spice.SimulationError as error:
            reached = collapse_time(error)
            if reached is None or attempt == 2:
                raise
            lost += reached
            print(f"note: band {band} at {step * 1e12:.3g} ps steps stopped on a time-step collapse at "
                  f"{reached * 1e9:.3g} ns, run again at {step * 0.75e12:.3g} ps", file=sys.stderr)
            step *= 0.75
