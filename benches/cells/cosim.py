"""The accumulator under d_cosim, driven by a 250 MHz ref_clk and a fixed late pattern.

    python3 benches/cells/cosim.py --corner tt [--folder build/sim/cosim_tt]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from eldring import cosim, spice  # noqa: E402

PRESET = 100.3
RESIDUE = 0.25
GEAR = 0
DECISIONS = [1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0]
START = 1e-9


def deck(folder):
    period = 1 / spice.parameter("fref")
    tedge = spice.parameter("tedge")
    # spice.netlist() only gathers kit cells that cells/ use, so the inverter is added by name
    lines = ["cosim accumulator driving kit inverters", spice.header(), spice._kit_cells(["INVx1_ASAP7_75t_R"])]
    lines += ["Vdd vdd 0 {vdd}"]

    # reference
    lines += ["Vref ref_source 0 pulse(0 {vdd} %g {tedge} {tedge} %g %g)" % (START, period / 2 - tedge, period),
              "Rref ref_source ref_clk {rsource}"]

    # late changes a quarter cycle after each rising edge and holds over the falling edge
    vdd = spice.parameter("vdd")
    points, level = ["0 0"], 0
    for index, decision in enumerate(DECISIONS):
        change = START + (index + 0.25) * period
        points += [f"{change:.6g} {level * vdd:g}", f"{change + tedge:.6g} {decision * vdd:g}"]
        level = decision
    lines += ["Vlate late_source 0 pwl(" + " ".join(points) + ")"]
    lines += ["Rlate late_source late {rsource}"]

    lines += cosim.accumulator(folder, PRESET, GEAR, RESIDUE)
    lines += cosim.code_inverters()

    # dac switch gates stood in for by one inverter input each
    for bit in range(8):
        lines += [f"Xgate{bit} 0 vdd code{bit} gate{bit} INVx1_ASAP7_75t_R", f"Cw{bit} code{bit} 0 {{cwire}}"]

    stop = START + (len(DECISIONS) + 0.5) * period
    probes = " ".join(["v(ref_clk)", "v(late)"] + [f"v(code{bit})" for bit in range(8)])
    lines += [".option method=trap", ".control", f"tran 1p {stop:g} 0 1p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder).resolve() / 'cosim.dat'} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, wave, level, rising):
    above = wave > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = [k for k in edges if above[k + 1] == rising]
    return np.array([time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]) for k in edges])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    os.environ["ELDRING_CORNER"] = args.corner
    folder = Path(args.folder or f"build/sim/cosim_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spice.run(deck(folder), folder, "cosim")
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    table = spice.read_table(folder / "cosim.dat")
    time, reference = table["time"], table["v(ref_clk)"]
    bits = [table[f"v(code{bit})"] for bit in range(8)]
    half = spice.parameter("vdd") / 2
    falls = crossings(time, reference, half, rising=False)
    expected = cosim.reference(PRESET, GEAR, DECISIONS, RESIDUE)

    def code_at(moment):
        return sum(int(np.interp(moment, time, wave) > half) << bit for bit, wave in enumerate(bits))

    # code just before and well after every falling edge
    errors = 0
    for index, edge in enumerate(falls[:len(DECISIONS)]):
        before, after = code_at(edge - 100e-12), code_at(edge + 200e-12)
        if (before, after) != (expected[index], expected[index + 1]):
            print(f"edge {index}: code {before} -> {after}, expected {expected[index]} -> {expected[index + 1]}")
            errors += 1

    # the preset must hold from the operating point up to the first decision
    settled = [sum(int(wave[k] > half) << bit for bit, wave in enumerate(bits)) for k in np.nonzero(time < falls[0])[0]]
    held = sum(one != expected[0] for one in settled)
    if held:
        print(f"code left the preset {expected[0]} at {held} time points before the first decision")
        errors += 1

    # first bit edge after each falling edge of ref_clk
    delays = []
    for wave in bits:
        for edge_time in np.concatenate([crossings(time, wave, half, True), crossings(time, wave, half, False)]):
            behind = edge_time - falls[falls <= edge_time]
            if behind.size:
                delays.append(behind.min())

    print(f"cosim_edges_checked = {min(len(falls), len(DECISIONS))}")
    print(f"cosim_code_errors = {errors}")
    print(f"cosim_code_preset = {code_at(0.0)}")
    print(f"cosim_code_last = {code_at(time[-1])}")
    print(f"cosim_delay_min_ps = {min(delays) * 1e12:.2f}")
    print(f"cosim_delay_max_ps = {max(delays) * 1e12:.2f}")
    print("codes: " + " ".join(str(one) for one in expected))
    return 1 if errors or len(falls) < len(DECISIONS) else 0


if __name__ == "__main__":
    sys.exit(main())
