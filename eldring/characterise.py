"""Block measurements that the loop model takes, each from the block's own short deck.

Every block is fed from the bias cell, directly or with the current that the bias gives it in
bias_point, so the currents move with the corner as they do in the core. Each function
runs its deck at the corner in force, or at the corner whose header is given. A prepare
callable, where a function takes one, turns each deck's text into the text that runs, and the
decks use the core's instance names, so that a mismatch sample is one part in all of them.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from eldring import core, mismatch, slots, spice

CODES = 256
PUMP_CODES = 8
GAIN_STEP = 5e-3
PROBE_CURRENT = 1e-6
PUMP_START = 0.2e-9
PUMP_DWELL = 2e-9
PUMP_SETTLE = 1e-9
PUMP_PULSE = 0.3e-9
PUMP_STEPS = (4e-12, 3e-12, 2e-12)
DAC_PART = 64


def corner_header(name):
    """Header of a named corner: signoff's own for the corner in force, else built from the locked table."""
    if name == spice.corner_name():
        return spice.header()
    corner = spice.corners()[name]
    lines = [f"* {name}", f".include {spice.PDK / 'models' / 'ngspice' / spice.MODELS[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def with_temperature(header, temperature):
    """The same header with its .temp line replaced."""
    changed, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", header, flags=re.M | re.I)
    if count != 1:
        raise spice.SimulationError(f"the corner header holds {count} .temp lines, one expected")
    return changed


def _deck(title, cells, body, header):
    lines = [title, header or spice.header(), spice.netlist(cells), ""]
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "vpd pd 0 0"]
    lines += ["xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss bias",
              "* the ring's tail source stands as a diode on its bias line",
              "Ntail_diode ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} "
              "psej={sd_perimeter(4)} pdej={sd_perimeter(4)}"]
    for node in ("ib_tail", "ib_dac", "ib_vtoi", "ib_cp"):
        lines.append(f"cwire_{node} {node} vss {{cwire}}")
    lines += [""] + body + [".end"]
    return "\n".join(lines) + "\n"


def _run(text, folder, name, prepare=None):
    return spice.run(prepare(text) if prepare else text, folder, name)


def _values(log, prefix, count, name):
    found = {int(index): float(value) for index, value in
             re.findall(rf"^{prefix}_(\d+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise spice.SimulationError(f"the {name} deck printed no {prefix} for {len(missing)} points, "
                                    f"first {missing[0]}")
    values = np.array([found[index] for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"the {name} deck printed a value that is not finite")
    return values


def _figure(log, name, deck):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise spice.SimulationError(f"the {deck} deck printed no {name}")
    return float(match.group(1))


def dac_instance(reference, pd="vss"):
    """The DAC on code0 to code7 and the tail, fed from the reference line, with its power-down on pd (held
    off by default)."""
    return "xdac " + " ".join(f"code{bit}" for bit in range(8)) + f" {pd} {reference} tail vdd vss dac"


def pump_at_rest(high="{vdd}"):
    """Sources that hold the pump's up and down off, its code at 4 and the pump on, high being the level
    of a logic one."""
    return ["vup up 0 0", f"vupb upb 0 {high}", "vdn dn 0 0", f"vdnb dnb 0 {high}",
            "vpump0 pump0 0 0", "vpump1 pump1 0 0", f"vpump2 pump2 0 {high}", f"vcp_on cp_on 0 {high}"]


def bias_point(folder, tail_voltage, header=None, prepare=None):
    """Operating points of the bias with the DAC, transconductor and pump as its loads.

    Returns the bias output currents (A) and the voltages of the DAC's and pump's reference lines at
    DAC code 0, and the current into the tail from the DAC and transconductor together at codes 0 and 255.
    """
    body = [f"vtail tail 0 {tail_voltage:.6g}", ".csparam supply={vdd}"]
    body += [f"vcode{bit} code{bit} 0 0" for bit in range(8)]
    body += ["vsense_dac ib_dac_line ib_dac 0",
             dac_instance("ib_dac_line"),
             "vsense_vtoi ib_vtoi_line ib_vtoi 0", "xloop_filter vctl vmid vdd vss loop_filter",
             "xvtoi vctl vmid ib_vtoi_line tail vdd vss vtoi",
             "vsense_cp ib_cp_line ib_cp 0"] + pump_at_rest() + [
             "vpump_out pump_out vmid 0",
             "xcharge_pump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp_line pump_out vdd vss charge_pump", "",
             ".control", "op"]
    for name in ("dac", "vtoi", "cp"):
        body += [f"let current = vsense_{name}#branch", f"echo \"bias_current_{name} = $&current\""]
    body += ["let current = vtail#branch", "echo \"tail_current_0 = $&current\"",
             "let line = v(ib_dac_line)", "echo \"line_dac = $&line\"",
             "let line = v(ib_cp_line)", "echo \"line_cp = $&line\""]
    body += [f"alter vcode{bit} dc = $&supply" for bit in range(8)]
    body += ["op", "let current = vtail#branch", "echo \"tail_current_255 = $&current\"", ".endc"]
    _, log = _run(_deck("eldring bias operating point", ["bias", "dac", "loop_filter", "vtoi", "charge_pump"],
                        body, header), Path(folder) / "bias_point", "bias_point", prepare)
    point = {name: _figure(log, name, "bias point") for name in
             ("bias_current_dac", "bias_current_vtoi", "bias_current_cp", "line_dac", "line_cp",
              "tail_current_0", "tail_current_255")}
    if min(point["bias_current_dac"], point["bias_current_vtoi"], point["bias_current_cp"]) <= 0:
        raise spice.SimulationError("a bias output carries no current")
    return point


def _bit_source(name, node, levels, times):
    """A logic input stepping to levels[k] at times[k] with a tedge ramp.

    No source resistance is placed, because 50 ohm into a gate makes a femtosecond node that has
    collapsed the time step, and a static table does not depend on the edge.
    """
    points = [f"0 {levels[0]}"]
    for at, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [f"{{{at:.6g}-tedge/2}} {before}", f"{{{at:.6g}+tedge/2}} {after}"]
    return [f"v{name} {node} 0 pwl({' '.join(points)})"]


def _segment_means(time, value, starts, stops):
    """Mean of value over the simulator's own points inside each window, by the trapezoidal rule.

    Interpolated window ends are left out on purpose. Over the solver's own points a trapezoidal
    integral of a capacitor current equals C times the change of its voltage, so the alternating
    capacitor currents that trap integration leaves after each step cancel.
    """
    means = []
    for start, stop in zip(starts, stops):
        inside = np.flatnonzero((time >= start) & (time <= stop))
        if inside.size < 3:
            raise spice.SimulationError(f"{inside.size} time points from {start:.4g} to {stop:.4g} s, three needed")
        grid = time[inside]
        means.append(np.trapezoid(value[inside], grid) / (grid[-1] - grid[0]))
    return np.array(means)


def dac_table(folder, tail_voltage, reference, header=None, codes=None, prepare=None):
    """DAC output current at every code (or at codes), A, into a tail held at tail_voltage, one operating
    point a code.

    The reference line ib_dac is held at reference, the voltage that the bias gives it at this tail
    voltage (bias_point). Held, it leaves the bias and the reference loop out of 256 operating
    points, which otherwise take over 1 s each in source stepping, and the bias has more than one
    DC solution. The caller checks the table's ends against bias_point's own operating points.
    Each operating point starts afresh, so the codes are split over decks that can run side by side.
    """
    if not 0.05 < reference < spice.parameter("vdd"):
        raise ValueError(f"the DAC's reference line voltage is {reference:g} V; pass bias_point()['line_dac']")
    codes = list(range(CODES) if codes is None else codes)
    parts = [codes[start:start + DAC_PART] for start in range(0, len(codes), DAC_PART)]
    if len(parts) == 1:
        folders = [Path(folder) / "dac_table"]
    else:
        folders = [Path(folder) / "dac_table" / f"part{index}" for index in range(len(parts))]
    values = slots.map(lambda job: _dac_codes(job[0], tail_voltage, reference, header, job[1], prepare),
                       list(zip(folders, parts)))
    return np.concatenate(values)


def _dac_codes(folder, tail_voltage, reference, header, codes, prepare=None):
    body = [f"vtail tail 0 {tail_voltage:.6g}", f"vreference ib_dac 0 {reference:.6g}", ".csparam supply={vdd}"]
    body += [f"vcode{bit} code{bit} 0 0" for bit in range(8)]
    body += [dac_instance("ib_dac"), ""]

    body += [".control"]
    for index, code in enumerate(codes):
        for bit in range(8):
            body.append(f"alter vcode{bit} dc = " + ("$&supply" if code >> bit & 1 else "0"))
        body += ["op", "let current = vtail#branch", f"echo \"dac_current_{index} = $&current\""]
    body += [".endc"]
    lines = ["eldring dac code table", header or spice.header(), spice.netlist(["dac"]), "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0"] + body + [".end"]

    # source stepping alone, because the direct iteration that ngspice tries first ran out of its 100
    # iterations at every code tried at tt, and dynamic gmin stepping triples the time of each point. A point
    # that fails that way voids the deck (a failed point leaves the last one's vectors), so the codes
    # are then taken again with ngspice's own fallbacks.
    quick = "\n".join(lines).replace(".control", ".option gminsteps=0 noopiter\n.control", 1) + "\n"
    try:
        _, log = _run(quick, folder, "dac_table", prepare)
    except spice.SimulationError:
        _, log = _run("\n".join(lines) + "\n", folder, "dac_table_stepped", prepare)

    # current into the tail enters the tail source at its positive node
    return _values(log, "dac_current", len(codes), "dac table")


def pump_currents(folder, feed, header=None, offsets=(-0.15, 0.0, 0.15), prepare=None):
    """Charge-pump up and down currents, A, at every pump code, with vctl held at vmid plus each offset.

    Returns arrays of shape (offsets, 8). The pump runs as in the loop, with short up and down
    pulses, because with a pulse held on for good its matching amplifier leaves the down current at
    the wrong value. The pump takes feed, the current that the bias gives it (bias_point).
    """
    times = [PUMP_START + code * PUMP_DWELL for code in range(PUMP_CODES)]
    body = ["xloop_filter vctl_filter vmid vdd vss loop_filter",
            "vcp_on cp_on 0 {vdd}"]
    for bit in range(3):
        body += _bit_source(f"pump{bit}", f"pump{bit}", ["{vdd}" if code >> bit & 1 else "0"
                                                          for code in range(PUMP_CODES)], times)
    up, down = [], []
    for code in range(PUMP_CODES):
        up += [times[code] + PUMP_SETTLE, times[code] + PUMP_SETTLE + PUMP_PULSE]
        down += [times[code] + PUMP_SETTLE + 2 * PUMP_PULSE, times[code] + PUMP_SETTLE + 3 * PUMP_PULSE]
    for name, edges in (("up", up), ("dn", down)):
        high = " ".join(f"{{{at:.6g}-tedge/2}} {low} {{{at:.6g}+tedge/2}} {level}"
                        for at, (low, level) in zip(edges, [("0", "{vdd}"), ("{vdd}", "0")] * PUMP_CODES))
        inverse = " ".join(f"{{{at:.6g}-tedge/2}} {low} {{{at:.6g}+tedge/2}} {level}"
                           for at, (low, level) in zip(edges, [("{vdd}", "0"), ("0", "{vdd}")] * PUMP_CODES))
        body += [f"v{name}_source {name}_source 0 pwl(0 0 {high})", f"r{name} {name}_source {name} {{rsource}}",
                 f"v{name}b_source {name}b_source 0 pwl(0 {{vdd}} {inverse})",
                 f"r{name}b {name}b_source {name}b {{rsource}}"]
    for index, offset in enumerate(offsets):
        body += [f"ifeed{index} ib_cp{index} vss {feed:.6g}", f"cwire_ib_cp{index} ib_cp{index} vss {{cwire}}",
                 f"vcontrol{index} vctl{index} vmid {offset:.6g}",
                 f"{pump_name(index, len(offsets))} up upb dn dnb pump0 pump1 pump2 cp_on ib_cp{index} vctl{index} "
                 "vdd vss charge_pump"]
    stop = times[-1] + PUMP_DWELL
    lines = ["eldring charge pump currents", header or spice.header(), spice.netlist(["loop_filter", "charge_pump"]),
             "", "vsupply vdd 0 {vdd}", "vground vss 0 0"] + body

    # At ss and 0 C the deck collapsed where all three pump bits change at once, naming vctl_filter and then
    # vmid, and ran through at 3 ps, so a collapsed run is repeated at finer steps; trap stays, since the
    # pulse means rely on it.
    for attempt, step in enumerate(PUMP_STEPS):
        tail = ["", ".option method=trap klu", f".tran 1p {stop:.6g} 0 {step:.6g}", ".control", "run",
                "set wr_singlescale", "set wr_vecnames",
                "wrdata waves.txt " + " ".join(f"i(vcontrol{index})" for index in range(len(offsets))), ".endc",
                ".end"]
        try:
            _run("\n".join(lines + tail) + "\n", Path(folder) / "pump_currents", f"pump_currents_{attempt}", prepare)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(PUMP_STEPS) - 1:
                raise
    waves = spice.read_table(Path(folder) / "pump_currents" / "waves.txt")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("the pump run stopped early")

    # each pulse's mean over its last two thirds; current into vctl enters vcontrol at its positive node
    up_currents, down_currents = [], []
    for index in range(len(offsets)):
        current = waves[f"i(vcontrol{index})"]
        up_currents.append(_segment_means(waves["time"], current, np.array(up[0::2]) + PUMP_PULSE / 3,
                                          np.array(up[1::2])))
        down_currents.append(-_segment_means(waves["time"], current, np.array(down[0::2]) + PUMP_PULSE / 3,
                                             np.array(down[1::2])))
    up_currents, down_currents = np.array(up_currents), np.array(down_currents)
    if np.any(up_currents <= 0) or np.any(down_currents <= 0):
        raise spice.SimulationError("a pump current flows the wrong way")
    return up_currents, down_currents


def pump_name(index, count):
    """The core's name for a lone pump, numbered names for several copies side by side."""
    return "xcharge_pump" if count == 1 else f"xcharge_pump{index}"


def vtoi_gain(folder, tail_voltage, header=None, prepare=None):
    """Transconductor gain into the tail at rest (vctl at vmid), A/V, from a central difference."""
    body = [f"vtail tail 0 {tail_voltage:.6g}", "vcontrol vctl vmid 0",
            "xloop_filter vctl vmid vdd vss loop_filter",
            "xvtoi vctl vmid ib_vtoi tail vdd vss vtoi", "", ".control"]
    for index, offset in enumerate((-GAIN_STEP, 0.0, GAIN_STEP)):
        body += [f"alter vcontrol dc = {offset:g}", "op", "let current = vtail#branch",
                 f"echo \"vtoi_current_{index} = $&current\""]
    body += [".endc"]
    _, log = _run(_deck("eldring transconductor gain", ["bias", "loop_filter", "vtoi"], body, header),
                  Path(folder) / "vtoi_gain", "vtoi_gain", prepare)
    low, rest, high = _values(log, "vtoi_current", 3, "transconductor")
    if not low < rest < high:
        raise spice.SimulationError("the transconductor's tail current does not rise with vctl")
    return (high - low) / (2 * GAIN_STEP), rest


def resistor(folder, header=None):
    """Loop resistor from vctl to vmid, ohm, from a probe current into vctl."""
    body = ["xloop_filter vctl vmid vdd vss loop_filter", f"iprobe 0 vctl {PROBE_CURRENT:g}", "", ".control", "op",
            f"let resistance = (v(vctl) - v(vmid))/{PROBE_CURRENT:g}", "echo \"loop_resistor = $&resistance\"",
            ".endc"]
    _, log = spice.run(_deck("eldring loop resistor", ["bias", "loop_filter"], body, header),
                       Path(folder) / "resistor", "resistor")
    value = _figure(log, "loop_resistor", "loop resistor")
    if value <= 0:
        raise spice.SimulationError(f"the loop resistor reads {value:g} ohm")
    return value


def _bbpd_round(folder, name, leads, header):
    """Divider edge at the pins minus ref_clk at the pins, and late, for one copy of the BBPD per lead."""
    edge = 0.3e-9
    lines = [f"eldring bbpd decision, {len(leads)} copies", header or spice.header(), spice.netlist(["bbpd"]), "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", ""]
    for index, lead in enumerate(leads):
        rise = edge + lead
        lines += [f"vref{index} ref_source{index} 0 pwl(0 0 {{{edge:.6g}-tedge/2}} 0 {{{edge:.6g}+tedge/2}} {{vdd}})",
                  f"rref{index} ref_source{index} ref_clk{index} {{rsource}}",
                  f"vdiv{index} div_source{index} 0 pwl(0 0 {{{rise:.6g}-tedge/2}} 0 {{{rise:.6g}+tedge/2}} {{vdd}})",
                  f"rdiv{index} div_source{index} div{index} {{rsource}}",
                  f"vdivb{index} divb_source{index} 0 pwl(0 {{vdd}} {{{rise:.6g}-tedge/2}} {{vdd}} "
                  f"{{{rise:.6g}+tedge/2}} 0)",
                  f"rdivb{index} divb_source{index} divb{index} {{rsource}}",
                  f"xbbpd{index} ref_clk{index} div{index} divb{index} late{index} vdd vss bbpd",
                  f"Nload_n{index} load{index} late{index} vss vss nmos_rvt l=20n nfin=3 "
                  "asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}",
                  f"Nload_p{index} load{index} late{index} vdd vdd pmos_rvt l=20n nfin=3 "
                  "asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}",
                  f"cwire_late{index} late{index} vss {{cwire}}", f"cwire_load{index} load{index} vss {{cwire}}", ""]

    # a 1 ps step, because coarser steps have collapsed at the divider edge in this detector
    stop = edge + 0.35e-9
    lines += [".option method=trap klu", f".tran 1p {stop:.6g} 0 1p", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(f"v(ref_clk{k}) v(div{k}) v(late{k})" for k in range(len(leads))),
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", Path(folder) / name, name)
    waves = spice.read_table(Path(folder) / name / "waves.txt")

    from eldring import measure
    half = float(np.max(waves["v(ref_clk0)"])) / 2
    errors, late = [], []
    for index in range(len(leads)):
        reference = measure.crossings(waves["time"], waves[f"v(ref_clk{index})"], half, "rising")[0]
        divider = measure.crossings(waves["time"], waves[f"v(div{index})"], half, "rising")[0]
        errors.append(divider - reference)
        late.append(waves[f"v(late{index})"][-1] > half)
    return np.array(errors), np.array(late)


def _switch(errors, late, name):
    """Last early and first late error of a lead sweep; the decisions must change exactly once."""
    if late[0] or not late[-1]:
        raise spice.SimulationError(f"the {name} sweep does not bracket the decision point")
    if np.count_nonzero(np.diff(late.astype(int))) != 1:
        raise spice.SimulationError(f"the {name} sweep decides late and early more than once")
    first = int(np.argmax(late))
    return errors[first - 1], errors[first]


def bbpd_offset(folder, header=None):
    """Divider-minus-reference error at the pins at which the BBPD turns from early to late, s.

    A coarse sweep of copies at 5 ps and a fine one at 0.5 ps inside its bracket, each copy deciding once.
    """
    coarse = np.arange(-20e-12, 20.1e-12, 5e-12)
    errors, late = _bbpd_round(folder, "bbpd_coarse", coarse, header)
    _switch(errors, late, "coarse")
    first = int(np.argmax(late))
    fine = np.linspace(coarse[first - 1], coarse[first], 11)
    errors, late = _bbpd_round(folder, "bbpd_fine", fine, header)
    early_error, late_error = _switch(errors, late, "fine")
    return float((early_error + late_error) / 2)


RELEASE_AT = 0.2e-9
RELEASE_STOP = 40e-9
RELEASE_STEP = 5e-12
LATE_WINDOWS = ((20e-9, 30e-9), (30e-9, 40e-9))
SETTLE_BAND = 1e-3
BIAS_OUTPUTS = ("tail", "dac", "vtoi", "cp")
TAIL_SOURCE_NODES = {"ib_tail", "tail", "pd", "pdb", "vdd", "vss"}
# a late swing of pgate counts as a limit cycle above this floor, far above the few nV of a settled run
# and far below the tens of mV of the cycles seen
CYCLE_FLOOR = 10e-6
# and when it keeps more than half of the earlier window's swing
CYCLE_DECAY = 0.5


def tail_source_cell(text):
    """The netlist with the ring cut down to its tail source and power-down devices.

    The stages are left out, so a deck can hold the tail with a source and not run the ring. The cell keeps
    the name ring and the device names of cells/ring.sp, so a seed gives its tail source the core's offsets.
    """
    found = []

    def cut(match):
        if match.group(1).lower() != "ring":
            return match.group(0)
        found.append(match.group(1))
        kept = []
        for line in mismatch.joined(match.group(2).splitlines()):
            words = line.split("$")[0].split()
            if not words or words[0][:1].lower() not in "nc":
                continue
            nodes = words[1:5] if words[0][:1].lower() == "n" else words[1:3]
            if {node.lower() for node in nodes} <= TAIL_SOURCE_NODES:
                kept.append(line)
        return "\n".join([match.group(0).split("\n", 1)[0]] + kept + [".ends"]) + "\n"

    cut_text = mismatch.SUBCKT.sub(cut, text)
    if len(found) != 1:
        raise spice.SimulationError(f"the netlist holds {len(found)} ring cells, one expected")
    return cut_text


def bias_release_deck(tail_voltage, header=None, code=128, stop=RELEASE_STOP, step=RELEASE_STEP):
    """The bias and its loads in the core, released from power-down with every node at 0 V.

    The loads are the ring's tail source and power-down devices, the DAC at code with its power-down on pd,
    the transconductor at rest with the loop filter and the pump's bias at its middle code with up and down
    off. The tail is held at tail_voltage. The supply rises over core.RAMP with power-down held, which is
    released at RELEASE_AT.
    """
    cells = ["bias", "dac", "loop_filter", "vtoi", "charge_pump", "ring"]
    lines = ["eldring bias release", header or spice.header(), tail_source_cell(spice.netlist(cells)), ""]
    lines += [f"vsupply vdd 0 {core.HIGH}", "vground vss 0 0", f"vtail tail 0 {tail_voltage:.6g}",
              f"vpd pd 0 pwl(0 0 {core.RAMP:g} {{vdd}} {RELEASE_AT:g} {{vdd}} {{{RELEASE_AT:g}+tedge}} 0)", ""]

    # loads, each fed through a sense source
    lines += [f"vcode{bit} code{bit} 0 " + (core.HIGH if code >> bit & 1 else "0") for bit in range(8)]
    lines += pump_at_rest(core.HIGH)
    lines += ["xbias pd bias_tail bias_dac bias_vtoi bias_cp vdd vss bias"]
    lines += [f"vsense_{name} bias_{name} ib_{name} 0" for name in BIAS_OUTPUTS]
    lines += [f"cwire_ib_{name} ib_{name} vss {{cwire}}" for name in BIAS_OUTPUTS]
    lines += ["xring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring",
              dac_instance("ib_dac", pd="pd"),
              "xloop_filter vctl vmid vdd vss loop_filter", "xvtoi vctl vmid ib_vtoi tail vdd vss vtoi",
              "xcharge_pump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp vctl vdd vss charge_pump",
              "cwire_vctl vctl vss {cwire}", "cwire_vmid vmid vss {cwire}", ""]

    # vmid's 1 pF would otherwise take about 50 ns to charge from 0 V
    lines += [".ic v(vmid)={vdd/2} v(vctl)={vdd/2}"]
    vectors = " ".join(["v(xbias.pgate)", "v(xbias.ogate)", "v(xbias.ngate)"] +
                       [f"i(vsense_{name})" for name in BIAS_OUTPUTS])
    # gear, because trap left the pump line's current alternating by 0.6% from point to point at ff
    lines += [".option method=gear klu", f".tran 1p {stop:.6g} 0 {step:.6g} uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def late_swing(time, value, window):
    """Peak to peak of value over window about a quadratic fitted to it, so that a slow settling is taken off
    and a cycle is left."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 8:
        raise spice.SimulationError(f"{np.count_nonzero(inside)} time points from {window[0]:.4g} to "
                                    f"{window[1]:.4g} s, eight needed")
    since = (time[inside] - window[0]) / (window[1] - window[0])
    fit = np.polyval(np.polyfit(since, value[inside], 2), since)
    return float(np.ptp(value[inside] - fit))


@dataclasses.dataclass
class Release:
    overshoot: float
    settle: float
    ripple: float
    swings: tuple
    drift: float
    currents: dict

    @property
    def cycling(self):
        """A late swing of pgate that does not decay from one window to the next."""
        earlier, later = self.swings[-2:]
        return later > CYCLE_FLOOR and later > CYCLE_DECAY * earlier


def release_figures(time, pgate, ogate, currents, release=RELEASE_AT, windows=LATE_WINDOWS, band=SETTLE_BAND):
    """The release of the bias: ogate's overshoot (V), the outputs' settling time after the release (s), the
    peak to peak of pgate over the late windows (V), pgate's swing about its slow settling in each window (V),
    the change of pgate's mean from the first window to the last (V) and each output's mean current over the
    late windows (A).

    The final values are the means over the late windows, the last of which must end at the run's end. An
    output settles when it stays within band of its final current from then to the end.
    """
    late = (time >= windows[0][0]) & (time <= windows[-1][1])
    if np.count_nonzero(late) < 3 or time[-1] < windows[-1][1] * (1 - 1e-6):
        raise spice.SimulationError("the release run does not cover its late windows")
    after = time >= release
    overshoot = float(np.max(ogate[after]) - np.mean(ogate[late]))
    settle, finals = 0.0, {}
    for name, current in currents.items():
        final = finals[name] = float(np.mean(current[late]))
        if final == 0:
            raise spice.SimulationError(f"the bias output {name} carries no current")
        outside = np.flatnonzero(after & (np.abs(current - final) > band * abs(final)))
        if outside.size:
            settle = max(settle, float(time[min(outside[-1] + 1, time.size - 1)] - release))
    means = [np.mean(pgate[(time >= start) & (time <= stop)]) for start, stop in windows]
    return Release(overshoot, settle, float(np.ptp(pgate[late])),
                   tuple(late_swing(time, pgate, window) for window in windows), float(means[-1] - means[0]), finals)


def bias_release(folder, tail_voltage, header=None, prepare=None, code=128):
    """The bias released from power-down into its loads (release_figures).

    prepare, when given, turns the deck's text into the text that runs (a seeded part's offsets).
    """
    _run(bias_release_deck(tail_voltage, header, code), Path(folder) / "bias_release", "bias_release", prepare)
    waves = spice.read_table(Path(folder) / "bias_release" / "waves.txt")
    currents = {name: waves[f"i(vsense_{name})"] for name in BIAS_OUTPUTS}
    return release_figures(waves["time"], waves["v(xbias.pgate)"], waves["v(xbias.ogate)"], currents)
