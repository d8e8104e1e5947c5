"""Derived core netlists and the behavioural ring of the loop's settling run."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eldring import characterise, core, measure, spice

MODEL = spice.ROOT / "benches" / "loop_behavioural.sp"
RING = spice.ROOT / "cells" / "ring.sp"
SENSE = "vtail_sense xcore.tail xcore.ring_tail 0"
SENSE_CURRENT = "i(vtail_sense)"
SEARCH_BANDS = (0, 8)


def _core_text():
    return core.CORE.read_text()


def _rename(text, name):
    text, opened = re.subn(r"^\.subckt\s+eldring_core\b", f".subckt {name}", text, flags=re.M | re.I)
    text, closed = re.subn(r"^\.ends\s+eldring_core\b", f".ends {name}", text, flags=re.M | re.I)
    if opened != 1 or closed != 1:
        raise RuntimeError(f"{core.CORE} does not hold exactly one eldring_core subcircuit")
    return text


def _ring_line(text):
    lines = [line for line in text.splitlines() if re.match(r"^xring\s", line, re.I)]
    if len(lines) != 1:
        raise RuntimeError(f"{core.CORE} holds {len(lines)} ring instances, one expected")
    words = lines[0].split()
    ports = re.search(r"^\.subckt\s+ring\s+(.*)$", RING.read_text(), re.M | re.I).group(1).split()
    if words[-1] != "ring" or len(words) != len(ports) + 2:
        raise RuntimeError(f"the ring instance does not match the ring's ports: {lines[0]}")
    return lines[0], dict(zip(ports, words[1:-1]))


def sensed_core(folder):
    """Core whose ring takes its tail current through node ring_tail, so a 0 V source can read it.

    Returns the netlist path and subcircuit name. The deck adds SENSE and reads SENSE_CURRENT.
    """
    text = _rename(_core_text(), "eldring_core_sensed")
    line, nets = _ring_line(text)
    words = line.split()
    words[1 + list(nets).index("tail")] = "ring_tail"
    text = text.replace(line, " ".join(words))
    path = Path(folder) / "eldring_core_sensed.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by eldring.behavioural from {core.CORE.name}\n" + text)
    return path, "eldring_core_sensed"


def _bias_load():
    """The ring's diode on ib_tail, so the bias output sees the load that it sees in the core."""
    body = RING.read_text()
    found = [line.split("$")[0].split() for line in body.splitlines()
             if re.match(r"^N\S*\s+ib_tail\s+ib_tail\s", line, re.I)]
    if len(found) != 1:
        raise RuntimeError(f"{RING} holds {len(found)} diode devices on ib_tail, one expected")
    words = found[0]
    return "Nmodel_" + words[0][1:] + " " + " ".join(words[1:])


def behavioural_core(folder, fit):
    """Core with the ring, phase buffers and divider replaced by the fitted oscillator_model."""
    text = _rename(_core_text(), "eldring_core_behavioural")
    line, nets = _ring_line(text)
    dividers = [one.split() for one in text.splitlines() if re.match(r"^xdivider\s", one, re.I)]
    if len(dividers) != 1 or len(dividers[0]) != 9:
        raise RuntimeError(f"{core.CORE} does not hold one divider instance with seven ports")
    outputs = " ".join(dividers[0][3:6])
    kept = []
    for one in text.splitlines():
        if one == line:
            kept += ["* behavioural ring and divider, fitted at this corner", _bias_load(),
                     f"xoscillator {nets['tail']} {outputs} {nets['vdd']} {nets['vss']} oscillator_model "
                     + " ".join(f"{key}={value:.9g}" for key, value in fit.parameters().items())]
            kept += [f"rpark{k} phase{k} {nets['vss']} 1e6" for k in range(8)]
            continue
        if re.match(r"^(xphase_buffer\d|xdivider\s|csampler\d|cwire_p\d)", one, re.I):
            continue
        kept.append(one)
    replaced = [one for one in text.splitlines() if re.match(r"^(xphase_buffer\d|xdivider)\s", one, re.I)]
    if len(replaced) != 9:
        raise RuntimeError(f"{core.CORE} holds {len(replaced)} phase buffers and dividers, nine expected")
    path = Path(folder) / "eldring_core_behavioural.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* written by eldring.behavioural from {core.CORE.name}\n"
                    + "\n".join(kept) + "\n" + f".include {MODEL}\n")
    return path, "eldring_core_behavioural"


def _centred_fit(x, y, degree):
    centre = float(np.mean(x))
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(x) - centre, y, degree)
    return centre, coefficients


@dataclass
class OscillatorFit:
    """Ring at one band: load current against v(tail) and frequency against that current."""
    band: int
    codes: np.ndarray
    tail: np.ndarray
    current: np.ndarray
    frequency: np.ndarray
    fstart: float = 4e9
    free: float = 2e-9

    def __post_init__(self):
        self.codes = np.asarray(self.codes, dtype=float)
        self.tail = np.asarray(self.tail, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        sizes = {self.codes.size, self.tail.size, self.current.size, self.frequency.size}
        if len(sizes) != 1 or self.codes.size < 4:
            raise ValueError("the fit needs four or more points, each with a code, tail, current and frequency")
        for name in ("tail", "current", "frequency"):
            values = getattr(self, name)
            if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise ValueError(f"{name} must be finite and rise with code: {values}")
        self.vcentre, self.load = _centred_fit(self.tail, self.current, 2)
        self.icentre, self.tuning = _centred_fit(self.current, self.frequency, 3)

    def load_current(self, tail):
        return np.polynomial.polynomial.polyval(np.asarray(tail) - self.vcentre, self.load)

    def frequency_at(self, current):
        return np.polynomial.polynomial.polyval(np.asarray(current) - self.icentre, self.tuning)

    def gain(self, current):
        """dF/dI at a tail current within the fitted range, Hz per A."""
        derivative = np.polynomial.polynomial.polyder(self.tuning)
        return float(np.polynomial.polynomial.polyval(current - self.icentre, derivative))

    def frequency_extended(self, current):
        """Fitted frequency, continued along its tangent outside the fitted currents as the deck does."""
        current = np.asarray(current, dtype=float)
        clamped = np.clip(current, self.current[0], self.current[-1])
        slope = np.polynomial.polynomial.polyval(clamped - self.icentre, np.polynomial.polynomial.polyder(self.tuning))
        return self.frequency_at(clamped) + slope * (current - clamped)

    def residual(self):
        """Largest frequency misfit at the measured points, Hz."""
        return float(np.max(np.abs(self.frequency_at(self.current) - self.frequency)))

    def parameters(self):
        i0, i1, i2 = self.load
        f0, f1, f2, f3 = self.tuning
        return {"vlow": self.tail[0], "vhigh": self.tail[-1], "vcentre": self.vcentre, "i0": i0, "i1": i1, "i2": i2,
                "ilow": self.current[0], "ihigh": self.current[-1], "icentre": self.icentre,
                "f0": f0, "f1": f1, "f2": f2, "f3": f3, "free": self.free, "fstart": self.fstart}

    def current_for(self, frequency):
        """Tail current at which the fitted ring runs at frequency, within the fitted range."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ValueError(f"{frequency:g} Hz lies outside the fitted {self.frequency[0]:g} to "
                             f"{self.frequency[-1]:g} Hz")
        grid = np.linspace(self.current[0], self.current[-1], 4001)
        values = self.frequency_at(grid)
        if np.any(np.diff(values) <= 0):
            raise ValueError("the fitted frequency does not rise with current over the fitted range")
        return float(np.interp(frequency, values, grid))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def window_frequency(time, value, start, stop):
    """Mean frequency from the first to the last rising edge within a window."""
    inside = (time >= start) & (time <= stop)
    edges = measure.crossings(time[inside], value[inside], spice.parameter("vdd") / 2)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges between {start:g} and {stop:g} s, three needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def search_frequency(folder, band, code, stop, start, max_step):
    """Frequency of phase0 between start and stop in a core run released from power-down at one band and code."""
    setup = core.Setup(band=band, code=code, stop=stop, max_step=max_step, probes=["phase0"])
    waves, _, _ = core.simulate(setup, folder, "search")
    return window_frequency(waves["time"], waves["v(phase0)"], start, stop)


def band_guess(target, low, high):
    """Band nearest target, from the frequencies of the two SEARCH_BANDS with 1/f taken as linear in the band,
    and that slope of 1/f a band."""
    slope = (1 / high - 1 / low) / (SEARCH_BANDS[1] - SEARCH_BANDS[0])
    return int(min(max(round(SEARCH_BANDS[0] + (1 / target - 1 / low) / slope), 0), 15)), slope


def load_parameters(fit):
    return {key: value for key, value in fit.parameters().items() if key in ("vlow", "vhigh", "vcentre", "i0", "i1", "i2")}


PRESET_START = 1.5e-9
PRESET_DWELL = 0.5e-9
PRESET_MEAN = 0.15e-9


def ring_currents(folder, fit, codes, feeds, vctl_offset=0.0):
    """Current into the fitted ring load at each code, A, from the transistor DAC and transconductor, each fed
    with the bias current that bias_point gives (feeds: dac, vtoi), with vctl held at vmid plus vctl_offset.

    These are the currents that the settling run's ring sees, so its balance code can be found before it
    starts. The code steps through codes in one short transient, since operating points with the
    behavioural load did not converge.
    """
    parameters = " ".join(f"{key}={value:.9g}" for key, value in load_parameters(fit).items())
    times = [PRESET_START + index * PRESET_DWELL for index in range(len(codes))]
    stop = times[-1] + PRESET_DWELL
    lines = ["eldring settling preset", spice.header(), spice.netlist(["dac", "vtoi", "loop_filter"]), "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"ifeed_dac ib_dac vss {feeds[0]:.6g}", f"ifeed_vtoi ib_vtoi vss {feeds[1]:.6g}",
             "cwire_ib_dac ib_dac vss {cwire}", "cwire_ib_vtoi ib_vtoi vss {cwire}",
             "xfilter vctl vmid vdd vss loop_filter", f"vcontrol vctl vmid {vctl_offset:.6g}",
             "xvtoi vctl vmid ib_vtoi tail vdd vss vtoi",
             characterise.dac_instance("ib_dac"),
             "vsense tail load 0", f"xload load vss ring_load {parameters}", f".include {MODEL}"]
    for bit in range(8):
        levels = ["{vdd}" if int(code) >> bit & 1 else "0" for code in codes]
        points = [f"0 {levels[0]}"] + [f"{at:.6g} {before} {at + 5e-12:.6g} {after}"
                                        for at, before, after in zip(times[1:], levels, levels[1:])]
        lines.append(f"vcode{bit} code{bit} 0 pwl(" + " ".join(points) + ")")
    lines += [".ic v(vmid)={vdd/2}", ".option method=trap klu", f".tran 1p {stop:.6g} 0 5p",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt i(vsense)", ".endc",
              ".end"]
    folder = Path(folder) / "ring_currents"
    spice.run("\n".join(lines) + "\n", folder, "ring_currents")
    waves = spice.read_table(folder / "waves.txt")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("the preset run stopped early")
    ends = np.array(times) + PRESET_DWELL
    return np.array([window_mean(waves["time"], waves["i(vsense)"], end - PRESET_MEAN, end) for end in ends])
