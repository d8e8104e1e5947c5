# eldring

eldring is an eight-phase 4.0 GHz receive clock for a four-lane serial receiver on ASAP7 FinFETs. It is a hybrid PLL that multiplies a 250 MHz reference by 16. A linear proportional path (PFD, charge pump, resistor) and a bang-bang integral path (sense-amplifier detector, accumulator, 8-bit current DAC) both steer the tail current of a four-stage pseudo-differential ring, so the loop needs no large filter capacitor. The eight ring nodes are restored to full swing by phase buffers and handed to the lane samplers 45° apart.

This is a pre-layout design on predictive models. The analog blocks are hand-written SPICE subcircuits, the integral path's accumulator is SystemVerilog, and the benches and measurements are Python. The loop model and the rest of the logic are not built yet.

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

The oscillator and block figures come from the blocks bench (benches/blocks.py) run once at each corner on the final netlists. The loop figures come from the loop bench (benches/loop.py) run once at each corner.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 (GHz) | ≤ 3.6 | 1.93 | 1.32 | 2.93 | blocks, schematic |
| highest frequency, band 0 at code 255 (GHz) | ≥ 4.4 | 7.38 | 5.44 | 9.52 | blocks, schematic |
| worst overlap of adjacent bands (%) | ≥ 3 | 11.7 | 7.3 | 13.6 | blocks, schematic |
| worst adjacent-phase spacing error, every band (ps) | ≤ 3 | 0.52 | 0.73 | 0.36 | blocks, schematic |
| start-up from power-down, every node at 0 V, worst band (ns) | ≤ 100 | 2.17 | 2.86 | 1.43 | blocks, schematic |
| largest phase error over the last 20 cycles after a 40 ps step (ps) | ≤ 25 | 14.1 | 5.3 | 13.0 | loop, schematic |
| static phase error, mean over the last 20 cycles (ps) | ≤ 15 | 2.7 | 0.3 | 0.4 | loop, schematic |
| supply power in lock, every analog block (mW) | ≤ 20 (tt) | 0.97 | 0.76 | 1.31 | loop, schematic |
| integral correction from a preset one LSB low (LSB) | ≥ 0.5 | 1.06 | 2.94 | 0.98 | loop, schematic |
| BBPD balance over the last 20 cycles | within ±4 | +2 | −14 | +4 | loop, schematic |

The loop run at ss ended with its bang-bang decisions 14 out of balance, so by the bench's own rule that run has not settled and its figures do not count, although they meet their limits. The integral path is still swinging slowly in the 2^-4 gear there. The model agreement, lock time, bandwidth, jitter and peaking rows wait for the loop model, and the mismatch rows for the mismatch bench.

The lock transient at tt is in doc/plots/lock_transient.png and the tuning curves at tt in doc/plots/tuning_tt.png, both from the runs above.

Block figures that the loop model will take, from the same blocks bench runs:

| figure | tt | ss | ff |
|---|---|---|---|
| beta = d ln f / d ln I_tail, over the bands | 0.49 to 0.59 | 0.49 to 0.57 | 0.47 to 0.58 |
| DAC step near the target band (MHz per LSB) | 3.95 | 3.20 | 3.95 |
| DAC span near the target band (% of frequency) | 24.4 | 20.5 | 24.7 |
| smallest DAC step, nominal devices (LSB) | 0.82 | 0.59 | 0.84 |
| DAC full scale (µA) | 275 | 265 | 280 |
| pump current, codes 0 and 7 (µA) | 13.1, 28.7 | 12.6, 24.9 | 13.8, 31.4 |
| worst pump up/down mismatch over vmid ± 150 mV (%) | 4.4 | 6.4 | 4.7 |
| PFD reset pulse (ps) | 36.3 | 48.6 | 29.2 |
| BBPD decision point after ref_clk (ps) | −0.56 | 1.45 | −1.57 |
| divider, lowest and highest input tested that divides by 16 (GHz) | 1.5, 18 | 1.5, 18 | 1.5, 18 |
| bias output current (µA) | 20.2 | 16.9 | 25.7 |
| frequency at band 8, code 128 (GHz) | 3.28 | 2.27 | 4.78 |
| highest v(tail) (V) | 0.52 | 0.52 | 0.52 |

The divider sweep tests 1.5, 2, 4, 8, 11, 14 and 18 GHz. The pump mismatch at ss and the PFD reset pulse at ff miss the block targets of the plan (5% and 30 to 50 ps), which no row of the specification holds.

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
