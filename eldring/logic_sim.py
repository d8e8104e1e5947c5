"""The SystemVerilog logic in Icarus, with cocotb closing its loops around eldring.model.Plant.

One reference period is one Plant step. At each rising edge of ref_clk the Plant takes the band,
code, pump, cp_on and pd that the logic drives, and returns the BBPD decision and the div8 and div16
edges of that period, which are then driven into the logic at their own times. The code read at
the rising edge holds for the whole period, so in this loop the integral path acts half a cycle
later than the accumulator's falling-edge update would in the circuit.
"""

import json
import os
import sys
import traceback
from pathlib import Path
from typing import NamedTuple

from eldring import model

ROOT = Path(__file__).resolve().parent.parent
TOPLEVEL = "eldring_logic"
JOB_VARIABLE = "ELDRING_LOGIC_JOB"
TRACE_VARIABLE = "ELDRING_LOGIC_TRACE"

# the sense amplifier resolves shortly after the rising edge of ref_clk
LATE_DELAY_PS = 100


class SimulationError(RuntimeError):
    """The simulator did not run or did not finish its cases."""


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise SimulationError(f"no SystemVerilog under {ROOT / 'rtl'}")
    return found


def build(folder, trim_centre=model.TRIM_CENTRE, rtl=None):
    """Compile the logic for Icarus under folder/build; rtl overrides the source files."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[str(path) for path in (rtl or sources())],
            hdl_toplevel=TOPLEVEL,
            parameters={"TRIM_CENTRE": int(trim_centre)},
            build_dir=str(Path(folder) / "build"),
            timescale=("1ps", "1ps"),
            always=True,
            log_file=str(Path(folder) / "build.log"),
        )
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the logic did not compile (see {Path(folder) / 'build.log'}): {error}") from error
    return runner


def simulate(runner, folder, test_module, testcase, job, module_path, seed=1):
    """Run one cocotb test in one simulator process; return the records that it wrote."""
    folder = Path(folder).resolve()
    results = folder / "records.json"
    if results.exists():
        results.unlink()
    job = dict(job, results=str(results))
    job_file = folder / "job.json"
    job_file.write_text(json.dumps(job, indent=1) + "\n")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(module_path), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(
            test_module=test_module,
            testcase=testcase,
            hdl_toplevel=TOPLEVEL,
            build_dir=str(folder / "build"),
            test_dir=str(folder),
            seed=seed,
            extra_env={JOB_VARIABLE: str(job_file)},
            log_file=str(folder / "simulation.log"),
        )
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the logic simulation did not run: {error}") from error
    if not results.exists():
        raise SimulationError(f"the logic simulation wrote no records (see {folder / 'simulation.log'})")
    return json.loads(results.read_text())


class Outputs(NamedTuple):
    band: int
    code: int
    pump: int
    cp_on: int
    pd: int
    lock: int


class Loop:
    """The logic's analog surroundings, stepped one reference period at a time."""

    def __init__(self, dut, parameters, fref, seed=1, start_phase=0.0, temperature=None):
        from cocotb.utils import get_sim_time

        self.dut = dut
        self.parameters = parameters
        self.fref = float(fref)
        self.plant = model.Plant(parameters, fref=fref, seed=seed, start_phase=start_phase,
                                 temperature=temperature)
        self.period_ps = round(1e12 / self.fref)
        self.reference = True
        self.temperature = None
        self.inputs = {}
        self.pending = []
        self.now = int(get_sim_time("ps"))
        self.cycles = 0
        self.outputs = None
        self.step = None
        self.released = None
        self.sampled = None
        self.oscillator = True
        self.history = []
        trace = os.environ.get(TRACE_VARIABLE)
        self.trace = open(trace, "a") if trace else None

    def read(self):
        dut = self.dut
        return Outputs(int(dut.band.value), int(dut.code.value), int(dut.pump.value), int(dut.cp_on.value),
                       int(dut.pd.value), int(dut.lock.value))

    def set_reference(self, fref):
        """Move the reference to a new frequency from the next period on."""
        self.fref = float(fref)
        self.period_ps = round(1e12 / self.fref)

    async def cycle(self):
        from cocotb.triggers import Timer

        dut = self.dut
        self.outputs = outputs = self.read()
        period_ps = self.period_ps
        half = period_ps // 2
        step = self.plant.step(outputs.band, outputs.code, outputs.pump, cp_on=bool(outputs.cp_on),
                               reference=self.reference, running=self.oscillator and not outputs.pd,
                               temperature=self.temperature, period=period_ps * 1e-12)
        self.step = step
        self.history.append((outputs.lock, step.error))
        if self.trace:
            self.trace.write(f"{self.now} {int(dut.state.value)} {outputs} {int(dut.integral.value) / 4096:.3f} "
                             f"{step.late} {step.error} {step.frequency:.6g}\n")
        start = self.sampled = self.now
        end = start + period_ps

        events = self.pending
        self.pending = []
        if self.reference:
            events.append((start, 1, "ref_clk", 1))
            events.append((start + half, 0, "ref_clk", 0))
            if step.late is not None:
                events.append((start + LATE_DELAY_PS, 2, "late", int(step.late)))
        events.append((start + half, 3, None, None))
        if step.frequency > 0:
            for name, edges, cycles in (("div8", step.div8_edges, 4), ("div16", step.div16_edges, 8)):
                width = max(round(cycles * 1e12 / step.frequency), 1)
                for moment in edges:
                    rise = start + round(moment * 1e12)
                    events.append((rise, 1, name, 1))
                    events.append((rise + width, 0, name, 0))

        # falls before rises at the same moment, then the register and reset inputs
        events.sort(key=lambda event: (event[0], event[1]))
        for moment, _, name, value in events:
            if moment >= end:
                self.pending.append((moment, _, name, value))
                continue
            if moment > self.now:
                await Timer(moment - self.now, unit="ps")
                self.now = moment
            if name is None:
                for signal, level in self.inputs.items():
                    getattr(dut, signal).value = level
                    if signal == "reset_n" and level == 1:
                        self.released = self.now
                self.inputs = {}
            else:
                getattr(dut, name).value = value
        if end > self.now:
            await Timer(end - self.now, unit="ps")
            self.now = end
        self.cycles += 1
        return outputs

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def start(self, reset_cycles=4):
        """Hold reset for a few periods, then release it at a falling edge of ref_clk."""
        from cocotb.triggers import Timer

        dut = self.dut
        for name in ("reg_addr", "reg_wdata", "reg_write", "late", "div8", "div16", "ref_clk", "reset_n"):
            getattr(dut, name).value = 0
        await Timer(1, unit="ps")
        self.now += 1
        await self.run(reset_cycles)
        self.inputs["reset_n"] = 1
        await self.cycle()

    async def write(self, address, data):
        self.inputs.update(reg_addr=address, reg_wdata=data, reg_write=1)
        await self.cycle()
        self.inputs["reg_write"] = 0
        await self.cycle()

    async def read_register(self, address):
        self.inputs.update(reg_addr=address, reg_write=0)
        await self.run(2)
        return int(self.dut.reg_rdata.value)

    async def until_lock(self, limit):
        """Periods until lock is seen high, or None within limit; lock is sampled at each rising edge."""
        for count in range(limit):
            outputs = await self.cycle()
            if outputs.lock:
                return count
        return None

    def since_release(self):
        """Seconds from reset release to the rising edge at which the outputs were last read."""
        return (self.sampled - self.released) * 1e-12


# lock time for the blocks bench

LOCK_LIMIT_SECONDS = 12e-6


def lock_times(parameters, frequencies, start_phases, folder, seed=1):
    """Reset release to lock flag in seconds, for every reference frequency and divider start phase.

    Returns a list of (fref, phase, seconds or None), None where lock never rose within 12 us.
    One simulator process runs the cases in sequence.
    """
    return lock_runs(parameters, [(fref, phase) for fref in frequencies for phase in start_phases], folder, seed)


def lock_runs(parameters, runs, folder, seed=1):
    """lock_times for a list of (fref, start phase) pairs, in that order."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "parameters.json"
    parameters.to_json(parameter_file)
    runs = [[float(fref), float(phase)] for fref, phase in runs]
    runner = build(folder)
    records = simulate(runner, folder, "eldring.logic_sim", "lock_time_cases",
                       {"parameters": str(parameter_file), "runs": runs, "seed": int(seed)},
                       ROOT, seed)
    if len(records) != len(runs):
        raise SimulationError(f"the logic simulation finished {len(records)} of {len(runs)} lock runs")
    result = []
    for (fref, phase), record in zip(runs, records):
        if record.get("error"):
            raise SimulationError(f"lock run at {fref:g} Hz, phase {phase:g} failed: {record['error']}")
        result.append((fref, phase, record["seconds"]))
    return result


def _write_records(path, records):
    Path(path).write_text(json.dumps(records, indent=1) + "\n")


try:
    import cocotb
except ImportError:  # the bench reports the missing package when it builds
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def lock_time_cases(dut):
        job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
        parameters = model.Parameters.from_json(job["parameters"])
        records = []
        for index, (fref, phase) in enumerate(job["runs"]):
            record = {"fref": fref, "phase": phase, "seconds": None, "error": None}
            try:
                loop = Loop(dut, parameters, fref, seed=job["seed"] + index, start_phase=phase)
                await loop.start()
                cycles = await loop.until_lock(round(LOCK_LIMIT_SECONDS * fref))
                if cycles is not None:
                    record["seconds"] = loop.since_release()
            except Exception:
                record["error"] = traceback.format_exc(limit=4)
            records.append(record)
            _write_records(job["results"], records)
