# eldring

eldring is an eight-phase 4.0 GHz receive clock for a four-lane serial receiver on ASAP7 FinFETs. It is a hybrid PLL that multiplies a 250 MHz reference by 16. A linear proportional path (PFD, charge pump, resistor) and a bang-bang integral path (sense-amplifier detector, accumulator, 8-bit current DAC) both steer the tail current of a four-stage pseudo-differential ring, so the loop needs no large filter capacitor. The eight ring nodes are restored to full swing by phase buffers and handed to the lane samplers 45° apart.

A start-up sequencer searches the band, trims the loop gain from two frequency counts, presets the accumulator, releases the integral path through three gears and then raises lock. A sampled z-domain model of the loop, fitted at each corner to that corner's own block simulations, gives the lock time, bandwidth and peaking.

This is a pre-layout design on predictive models. The analog blocks are hand-written SPICE subcircuits, the logic is SystemVerilog, and the model, benches and measurements are Python.

## Block diagram

```
 ref ─► ref_buffer ─┬─► pfd ─► charge_pump ─► vctl ─► vtoi ─┐
 (50 Ω, 20 ps)      │   ▲      (R to vmid, Cs)             ├─► tail ─► ring ─► phase_buffer ×8 ─► phase[7:0]
                    ├─► bbpd ──► logic: accumulator ─► dac ┘   ▲  band[3:0]      │
                    │    ▲       (ΣΔ truncation)               │                  │ phase0
                    │    └────────────── div16 ◄── divider ◄───┴──────────────────┘
                    └─► logic (sequencer, trim, lock, registers) ◄── div8, div16
 bias (beta multiplier with a CTAT branch) ─► currents for tail, dac, vtoi, charge_pump
```

## Results

Every transistor figure is from the schematic (no layout exists), simulated in ngspice 45 with the kit's BSIM-CMG models. Model figures come from the sampled loop model fitted to the same corner's block runs, with the SystemVerilog logic in Icarus for the lock time. The oscillator noise in the model is the jitter budget's oscillator share, not yet an estimate from the impulse sensitivity and .noise.

The figures below were made by one `signoff run signoff/eldring.toml` inside a whole `.ci/run` on a fresh clone of commit 43de0f3 (run CI-1). Rows that miss their limit are in signoff/pending with the reason.

RESULTS_TABLE

The blocks bench fits the loop model from its own runs. Its figures at each corner, from run CI-1:

BLOCKS_TABLE

The DAC now spans 34 to 48% of frequency near the target band, because the reach rule of the specification (a band-midpoint target with the search's count error must keep the measured drift in DAC reach) binds at ss. Its step near the target band is therefore 5 to 8 MHz per LSB. At ss the DAC's current follows its headroom more than the bias, so a fixed band and code drifts 6.3% over temperature there, and the reach and gain-tracking rows miss at ss (doc/notes/dac-lsb-tracking.md).

The loop bench runs the specification's two-run scheme at every corner, because the whole transistor loop takes about 50 CPU minutes. A settling run with a behavioural ring and divider fitted to the corner's own transistor ring, and every other block in transistors, starts one LSB below the balance, takes the 40 ps step after 20 cycles and runs 50. It gives the lock error, the BBPD balance and the integral correction. A transistor run of 24 cycles, preset from two open-loop transistor runs at neighbouring codes with vctl at the settled value and with the reference aligned to the divider's first edge, then takes the step after 8 cycles. It gives the pre-step balance and drift, the static phase error (mean over the 6 locked cycles before the step), the power, the fitted α and the step response that the model is compared with over the 16 cycles after the step.

WHOLE_LOOP

The lock transient at tt is in doc/plots/lock_transient.png and the tuning curves at tt in doc/plots/tuning_tt.png.

## Logic

The logic (rtl/, top module eldring_logic) runs on ref_clk, except a saturating 10-bit counter on div8 and a watchdog on div16. After reset it searches the band with the DAC at mid code, counts div8 over 128 reference cycles at codes 16 and 240, picks the pump code from the difference (the trim centre is 90 counts) and starts the accumulator at the code interpolated in the square of the counts. The proportional path settles for 16 cycles, the integral path runs through gears of 2^-1, 2^-4 and 2^-7 LSB (each ending on 4 reversals or 64 decisions) and then tracks at 2^-10 LSB. Lock rises after 64 tracking cycles with early and late decisions within 32 of each other and equal reference and div16 counts.

| address | write | read |
|---|---|---|
| 0 | mode[1:0] (0 run, 1 hold, 2 power-down), force band (bit 2), force pump (bit 3) | the same |
| 1 | forced band, clamped to 15 | band in use |
| 2 | forced pump, clamped to 7 | pump in use |
| 3 | none | integral code |
| 4, 5 | none | last div8 count, bits 7:0 and 9:8 |
| 6 | none | cal_fail, lock, reference lost, 0, state[3:0] |

The logic bench (benches/logic.py) runs an Icarus reset test and 25 self-checking cocotb cases around the model, on parameter sets that the blocks bench wrote at tt, ss and ff (tests/cases/model_*.json, each naming its command). One case fails and is listed in signoff/pending: a band forced so that its lock code sits near code 244 is not acquired, because the local DAC slope there is a third of the band's average that the trim measures.

## Use

Two commands do all the set-up and running. Both install the Python packages in requirements.txt first. The first runs the whole transistor loop at the typical corner, prints its figures and writes the lock transient to doc/plots/lock_transient.png:

    make loop

The second runs the unit tests and then the project's sign-off:

    make test

`make blocks CORNER=ss` runs the blocks bench at one corner, `make logic` the logic bench, and `make bench-ring CORNER=ff` one block's own testbench. Long runs print their progress (cycle or period reached) on standard error.

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the tt, ss and ff corners and holds every figure to the limits in signoff/eldring.limits.toml. Only a verdict of SIGNOFF PASS is signed off. A verdict of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

## Contents

| folder | contents |
|---|---|
| cells/ | one leaf subcircuit per file, with the reason for each device size beside it |
| netlists/ | the levels above the leaf cells: the core used by the loop bench and the oscillator used by the blocks bench |
| benches/ | the blocks, loop and logic command benches, the behavioural loop deck and one testbench per block under benches/cells/ |
| rtl/ | the logic in SystemVerilog, one module a file |
| eldring/ | simulation helpers, block characterisation, the loop model, the d_cosim bridge, the logic harness and the measurement code |
| tests/ | pytest tests, Icarus testbenches, the model parameter sets of the logic bench (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the design review table, one note per design failure met and a few plots |

## Simulation cost

Every bench runs its simulations one at a time, so a whole sign-off run keeps at most 7 simulations going (three blocks runs, three loop runs and the logic bench). The blocks bench simulates at most 600 oscillator periods a corner and prints its count.

CI_TIME

## Tools

ngspice 45 with the OSDI BSIM-CMG model of the kit, Icarus Verilog 13 (also inside ngspice through d_cosim), Python 3.11 with numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`.
