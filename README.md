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

Every transistor figure is from the schematic (no layout exists), simulated in ngspice 45 with the kit's BSIM-CMG models. The cells give no junction areas or perimeters yet, so no device has junction capacitance and every schematic figure is optimistic (signoff/pending, junction_areas). Model figures come from the sampled loop model fitted to the same corner's block runs, with the SystemVerilog logic in Icarus for the lock time. The oscillator noise in the model is the jitter budget's oscillator share, not yet an estimate from the impulse sensitivity and .noise.

The block and model figures below come from blocks bench runs of the code of commit 0332ae7, one at each corner, in folders build/blocks2/tt3, build/blocks2/ss and build/blocks2/ff (runs BLOCKS2-tt, BLOCKS2-ss and BLOCKS2-ff). The loop figures come from loop bench runs of the code of commit 490c55c in build/loop3/tt_2, build/loop3/ss_2 and build/loop3/ff_2 (runs LOOP3-tt, LOOP3-ss and LOOP3-ff). The logic figures come from the logic bench on the sequencer of commit 4679d05. Rows that miss their limit are in signoff/pending with the reason. A whole `.ci/run` of commit b7a7394 on a fresh clone with an empty HOME (run CI-3) printed every figure of these six runs again, apart from the benches' CPU times (blocks 852, 934 and 891 s, loop 1763, 1711 and 2099 s at tt, ss and ff), caught all three faults, ended SIGNOFF OPEN and took 3671 s.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 (GHz) | ≤ 3.6 | 1.73 | 1.24 | 2.58 | BLOCKS2, schematic |
| highest frequency, band 0 at code 255 (GHz) | ≥ 4.4 | 8.18 | 5.80 | 10.69 | BLOCKS2, schematic |
| worst overlap of adjacent bands (%) | ≥ 3 | 37.2 | 22.3 | 42.3 | BLOCKS2, schematic |
| worst adjacent-phase spacing error, every band (ps) | ≤ 3 | 0.39 | 0.54 | 0.32 | BLOCKS2, schematic |
| start-up from power-down, every node at 0 V, worst of bands 15, 14, 11, 7 and 3 (ns) | ≤ 100 | 2.11 | 2.48 | 1.55 | BLOCKS2, schematic |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 6.48 | **−2.13** | 10.85 | BLOCKS2, schematic |
| largest DAC step, nominal devices (LSB) | ≤ 1.3 | 1.06 | 1.04 | 1.07 | BLOCKS2, schematic |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | 0 | **+12.8** | −1.6 | BLOCKS2, schematic |
| simulated oscillator periods of the blocks bench | ≤ 600 | 491 | 424 | 583 | BLOCKS2 |
| lock time, reset release to lock (µs) | ≤ 5 | 3.74 | 3.64 | 3.78 | BLOCKS2, model with the logic |
| lowest closed-loop bandwidth after trim (MHz) | ≥ 4 | 4.83 | 4.66 | 5.36 | BLOCKS2, model |
| highest closed-loop bandwidth after trim (MHz) | ≤ 8 | 6.74 | 5.97 | 6.72 | BLOCKS2, model |
| jitter-transfer peaking (dB, stretch) | ≤ 1 | 0.90 | 0.71 | 0.86 | BLOCKS2, model |
| lock held through a 0 to 100 °C ramp, both ways | 1 | 1 | 1 | 1 | BLOCKS2, model |
| largest phase error over the last 20 cycles after a 40 ps step (ps) | ≤ 25 | 10.5 | 11.8 | 10.8 | LOOP3, settling run, schematic with a behavioural ring and divider |
| BBPD imbalance over the last 20 cycles | ≤ 4 | 2 | 0 | 4 | LOOP3, settling run, schematic with a behavioural ring and divider |
| integral correction from one LSB low (LSB) | ≥ 0.5 | 1.03 | 1.02 | 1.00 | LOOP3, settling run, schematic with a behavioural ring and divider |
| BBPD imbalance before the step | ≤ 4 | 0 | 0 | 4 | LOOP3, transistor run, schematic |
| phase drift before the step (ps a cycle) | ≤ 2 | 1.17 | 1.32 | 0.91 | LOOP3, transistor run, schematic |
| static phase error, mean of the locked cycles before the step (ps) | ≤ 15 | 0.96 | 1.86 | 1.64 | LOOP3, transistor run, schematic |
| fitted α over the model's α | 0.8 to 1.25 | 0.90 | 0.90 | 0.93 | LOOP3, transistor run, schematic |
| model against transistors over the 16 cycles after the step (% of the step) | ≤ 20 | 14.6 | 11.1 | 12.0 | LOOP3, transistor run (schematic) and model |
| supply power in lock (mW) | ≤ 20 (tt) | 1.60 | | | LOOP3, transistor run, schematic |
| CPU time of the loop bench (s) | 1800 | **1849** | 1711 | **2109** | LOOP3 |
| logic bench failures, of 31 cases | 0 | 0 | | | logic bench (9e285ac, build/logic/landing), model with the logic |
| outputs unknown after reset | 0 | 0 | | | logic bench (9e285ac), Icarus |

Figures in bold miss their limit. At ff both BBPD imbalances stand at their limit of 4. The model agreement row of the specification names 40 cycles after the step, and the transistor run gives 16 (see signoff/pending). The jitter, mismatch, spur and flow rows are not built yet. All of these are listed in signoff/pending.

The blocks bench fits the loop model from its own runs. Its figures at each corner, from runs BLOCKS2, are from the schematic, except the σ and the oscillator noise, which are the model's:

| figure | tt | ss | ff |
|---|---|---|---|
| target band, lock code | 7, 143.0 | 3, 165.1 | 13, 118.3 |
| DAC span near the target band (% of frequency) | 45.1 | 33.8 | 48.6 |
| DAC step near the target band (MHz per LSB) | 6.91 | 5.09 | 7.76 |
| DAC LSB, full scale (µA) | 2.80, 714 | 2.07, 527 | 3.72, 947 |
| drift of a fixed band and code, 0 to 100 °C (%) | 3.63 | 6.39 | 1.48 |
| transconductor gain into the tail (mS) | 1.89 | 1.54 | 2.41 |
| pump current, codes 0 and 7 (µA) | 13.1, 28.0 | 12.0, 23.2 | 16.4, 36.7 |
| worst pump up/down mismatch over vmid ± 150 mV (%) | 10.3 | 15.4 | 6.2 |
| α at mid pump code, target band | 0.131 | 0.100 | 0.164 |
| trim count difference, codes 16 and 240 | 101 | 74 | 113 |
| BBPD decision point after ref_clk (ps) | −0.77 | −1.27 | −1.28 |
| PFD reset pulse (ps) | 36.3 | 48.6 | 29.2 |
| σ of the phase error at which the BBPD is linearised (ps) | 2.98 | 2.54 | 3.11 |
| oscillator noise in the model, budget share (ps per cycle) | 1.21 | 1.06 | 1.34 |
| CPU time of the bench (s) | 813 | 983 | 856 |

The band table is read with the ring settled. Each group of bands runs at code 255, then at 128, then at 0, and the measured periods start 2.5 ns after the step to code 128, 3.5 ns after the step to code 0 and 0.4 ns after a band change, since a step of 127 codes takes 2.3 to 3.2 ns to settle within 0.02% (doc/notes/blocks-band-settling.md). The logic bench's parameter sets in tests/cases/ were written by the blocks bench before this change, and each names its command.

The DAC now spans 34 to 49% of frequency near the target band, because the reach rule of the specification (a band-midpoint target with the search's count error must keep the measured drift in DAC reach) binds at ss. Its step near the target band is therefore 5 to 8 MHz per LSB. At ss the DAC's current follows its headroom more than the bias, so a fixed band and code drifts 6.4% over temperature there, and the reach and gain-tracking rows miss at ss (doc/notes/dac-lsb-tracking.md).

The loop bench runs the specification's two-run scheme at every corner, because the whole transistor loop takes about 50 CPU minutes. A settling run with a behavioural ring and divider fitted to the corner's own transistor ring, and every other block in transistors, starts one LSB below the balance and takes the 40 ps step after 20 cycles. From cycle 50 it stops at the first falling reference edge at which its last 20 decisions balance within 4, and at cycle 60 at the latest. It gives the lock error, the BBPD balance and the integral correction over those 20 cycles. A transistor run of 24 cycles, preset from one open-loop transistor run stepped between two neighbouring codes, measured from 6.5 ns after the bias has settled, with vctl held against vmid at the settling run's own offset and with the reference aligned to the divider's first edge, then takes the step after 8 cycles. It gives the pre-step balance and drift, the static phase error (mean over the 6 locked cycles before the step), the power, the fitted α and the step response that the model is compared with over the 16 cycles after the step. The model continues from the accumulator state replayed through the run's own decisions, with its code-to-frequency table anchored at the run's balance code. At ff every deck is held to a finer step around each reference edge from its first attempt, because a time-step collapse there would otherwise be rerun at a finer step against balance runs made at the coarser one. A transistor run that is still repeated finer gets balance runs at its own step. A run whose settling run ends more than 4 decisions out of balance prints only its imbalance, and a transistor run that is not in lock at its step prints only its pre-step figures.

The whole transistor loop at tt (`make loop`, commit 8afaa17 with the loop bench as committed there, run folder build/loop/tt) simulated 55 reference cycles after its settling run and took 2533 CPU s, so it cannot serve as the corners' run within the 30-minute budget. It starts one LSB below the transistor balance and takes the step at cycle 20. Its phase error over the last 20 cycles stays within 5.9 ps and the code rose 0.86 LSB towards balance, but its decisions are still 8 out of balance over the last 20 cycles, and before the step it drifts 3.2 ps a cycle while the integral path is still correcting, so by the bench's own rules it gives no static error, power or fitted α. Its lock transient is the one plotted.

The lock transient at tt (doc/plots/lock_transient.png) is from the whole transistor loop run above (schematic). The tuning curves at tt (doc/plots/tuning_tt.png) come from a blocks bench run at tt of the tree committed as 25d3e5b (schematic), made before the band readings were settled, so its code-128 and code-0 points may sit up to 0.65% from those of run BLOCKS2-tt.

## Logic

The logic (rtl/, top module eldring_logic) runs on ref_clk, except a saturating 10-bit counter on div8 and a watchdog on div16. After reset it searches the band with the DAC at mid code, counts div8 over 128 reference cycles at codes 16 and 240, picks the pump code from the difference (the trim centre is 90 counts) and starts the accumulator at the code interpolated in the square of the counts. The proportional path settles for 16 cycles, and the integral path runs through gears of 2^-1, 2^-4 and 2^-7 LSB, each ending on 4 reversals or 64 decisions, and then tracks at 2^-10 LSB. When the start code lies in the top 32 codes, where the ring's gain per LSB is a quarter to three fifths of the mean slope that sets the pump, the proportional path settles for 64 cycles and acquisition starts in the 2^-4 gear with up to 256 decisions a gear. Only a forced band or a band hop can start there. Lock rises after 64 tracking cycles with early and late decisions within 32 of each other and equal reference and div16 counts. In tracking, lock falls on any period whose count of divided edges between falling reference edges is other than one, on a run of 512 same-sign decisions (in hold too), on a code at an end or on loss of reference. After a slip or a run the first balanced window is spent on the recovery, and lock rises at the end of the next.

| address | write | read |
|---|---|---|
| 0 | mode[1:0] (0 run, 1 hold, 2 power-down), force band (bit 2), force pump (bit 3) | the same |
| 1 | forced band, clamped to 15 | band in use |
| 2 | forced pump, clamped to 7 | pump in use |
| 3 | none | integral code |
| 4, 5 | none | last div8 count, bits 7:0 and 9:8 |
| 6 | none | cal_fail, lock, reference lost, 0, state[3:0] |

The logic bench (benches/logic.py) runs an Icarus reset test and 31 self-checking cocotb cases around the model, on parameter sets that the blocks bench wrote at tt, ss and ff (tests/cases/model_*.json, each naming its command). Among them are a slip after lock (the reference 13.5% fast for 14 periods), a whole-cycle slip, a 20 K step in hold, 20 000 locked periods at ss with the model's noise and a code end during acquisition. Every case passes (logic bench run of commit 9e285ac in build/logic/landing, 31 cases, 0 failures, 0 unknown outputs after reset). The forced band whose lock code sits at 244 locks in 2.99 us.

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

Every ngspice run takes one of 8 slots, each an exclusive lock on a file in the system's temporary folder, which are shared by every bench process on the machine (eldring/slots.py). A bench process holds one slot for its whole run and runs its independent decks side by side only on slots that are free at once, so a whole sign-off run keeps at most 8 simulations going and no bench waits on another bench's extra decks. The blocks bench simulates at most 600 oscillator periods a corner and prints its count.

A whole `.ci/run` of commit a22df41 on a fresh clone with an empty HOME (run CI-6) took 2172 s on 8 cores, within the 40-minute budget: its spec check took 1263 s and its fault check 891 s, and it ended SIGNOFF OPEN with every fault caught. Run CI-3 of the tree before the lock detector's repair took 3671 s, and runs CI-1 and CI-2 took 4137 s and 4307 s. The spec check of run CI-3 took 2056 s, set by the loop bench at ff (2099 CPU s, whose settling and transistor runs must follow each other), and its fault check 1591 s. signoff gives each of the three faults two jobs, and two of them rerun the blocks bench at all three corners in two waves. Under the band_bits_swapped patch the blocks bench takes 1390 to 1587 CPU s, because its bands run out of order and its windows are rerun (doc/notes/ci-time.md). The whole transistor loop at tt takes 2533 CPU s.

## Tools

ngspice 45 with the OSDI BSIM-CMG model of the kit, Icarus Verilog 13 (also inside ngspice through d_cosim), Python 3.11 with numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`.
