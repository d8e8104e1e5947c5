# eldring

eldring is an eight-phase 4.0 GHz receive clock for a four-lane serial receiver on ASAP7 FinFETs. It is a hybrid PLL that multiplies a 250 MHz reference by 16. A linear proportional path (PFD, charge pump, resistor) and a bang-bang integral path (sense-amplifier detector, accumulator, 8-bit current DAC) both steer the tail current of a four-stage pseudo-differential ring, so the loop needs no large filter capacitor. The eight ring nodes are restored to full swing by phase buffers and handed to the lane samplers 45° apart.

This is a pre-layout design on predictive models. The analog blocks are hand-written SPICE subcircuits, the integral path's accumulator is SystemVerilog, and the benches, measurements and model are Python.

## Block diagram

```
 ref ─► ref_buffer ─┬─► pfd ─► charge_pump ─► vctl ─► vtoi ─┐
 (50 Ω, 20 ps)      │   ▲      (R to vmid, Cs)             ├─► tail ─► ring ─► phase_buffer ×8 ─► phase[7:0]
                    ├─► bbpd ──► accumulator ─► dac ───────┘   ▲  band[3:0]      │
                    │    ▲       (ΣΔ truncation, d_cosim)      │                  │ phase0
                    │    └────────────── div16 ◄── divider ◄───┴──────────────────┘
 bias (beta multiplier with a CTAT branch) ─► currents for tail, dac, vtoi, charge_pump
```

## Results

Every figure below is from the schematic (no layout exists), simulated in ngspice 45 with the kit's BSIM-CMG models. The run that made each figure is named beside it. The model rows are not built yet and stand in signoff/pending.

RESULTS_TABLE

## Use

Two commands do all the set-up and running. The first runs the whole transistor loop at the typical corner, prints its figures and writes the lock transient to doc/plots/lock_transient.png:

    make loop

The second runs the unit tests and then the project's sign-off:

    make test

`make blocks CORNER=ss` runs the blocks bench at one corner, and `make bench-ring CORNER=ff` runs one block's own testbench.

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the tt, ss and ff corners and holds every figure to the limits in signoff/eldring.limits.toml. Only a verdict of SIGNOFF PASS is signed off. A verdict of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

## Contents

| folder | contents |
|---|---|
| cells/ | one leaf subcircuit per file, with the reason for each device size beside it |
| netlists/ | the levels above the leaf cells: the core used by the loop bench and the oscillator used by the blocks bench |
| benches/ | the blocks and loop command benches, the behavioural loop and one testbench per block under benches/cells/ |
| rtl/ | the integral path's accumulator in SystemVerilog |
| eldring/ | simulation helpers, the d_cosim bridge for the accumulator and the measurement code |
| tests/ | pytest tests of the measurement code and the accumulator's Icarus testbench |
| doc/ | the design review table, one note per design failure met and a few plots |

## Simulation cost

One period of the oscillator costs about 2 s of CPU in the whole-core transient at a 3 ps maximum step. This was measured on the first locked loop run at tt, which simulated 239 ns (about 960 periods) in about 1980 s. The loop bench now runs at a 2 ps maximum step, about 1.5 times slower, because the solver stopped with a collapsing time step at 3 ps in some runs. A run that still collapses is repeated once at half the step (doc/notes/loop-timestep-collapse.md).

The loop bench therefore takes 45 to 60 CPU minutes a corner, which is over the 30 minutes at which the specification allows its two-run scheme. The behavioural loop of that scheme exists (benches/loop_behavioural.sp, with the accumulator's RTL through d_cosim), but it is not yet fitted to each corner's benches, so the transistor run still takes its preset from its own characterisation. This is listed in signoff/pending. The blocks bench takes about 25 CPU minutes a corner. signoff runs the six bench and corner pairs side by side, so a CI run is expected to take about 70 minutes on 8 cores, against the 250 CPU minutes (about 31 minutes) of the budget. No whole CI run has been timed yet; .ci/run prints its own time at the end.

## Tools

ngspice 45 with the OSDI BSIM-CMG model of the kit, Icarus Verilog 13 (also inside ngspice through d_cosim), Python 3.11 with numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`.
