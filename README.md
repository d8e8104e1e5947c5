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

Every transistor figure is from the schematic (no layout exists), simulated in ngspice 45 with the kit's BSIM-CMG models, and every device carries the junction areas and perimeters of one geometry rule (netlists/junction.sp). Model figures come from the sampled loop model fitted to the same corner's block runs, with the SystemVerilog logic in Icarus for the lock time. The oscillator noise in the model is the jitter budget's oscillator share, not yet an estimate from the impulse sensitivity and .noise.

The block and model figures below come from blocks bench runs of commit 88712e7, the first with the bias start-up sensed on ogate, one at each corner (runs BLOCKSBIAS-tt, BLOCKSBIAS-ss and BLOCKSBIAS-ff). The trim's tables and centre were refitted (`python3 -m eldring.trim_fit`) on the parameter sets in tests/cases/, which the blocks bench runs of commit dd21289 wrote (runs FINAL-tt, FINAL-ss and FINAL-ff). The loop figures come from loop bench runs of the same commit, one at each corner (runs LOOPBIAS-tt, LOOPBIAS-ss and LOOPBIAS-ff). Rows that miss their limit are in signoff/pending with the reason.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 (GHz) | ≤ 3.6 | 1.57 | 1.16 | 2.29 | BLOCKSBIAS, schematic |
| highest frequency, band 0 at code 255 (GHz) | ≥ 4.4 | 7.08 | 5.20 | 9.05 | BLOCKSBIAS, schematic |
| worst overlap of adjacent bands (%) | ≥ 3 | 51.5 | 36.4 | 55.4 | BLOCKSBIAS, schematic |
| worst adjacent-phase spacing error, every band (ps) | ≤ 3 | 0.42 | 0.54 | 0.33 | BLOCKSBIAS, schematic |
| start-up from power-down, every node at 0 V (ns) | ≤ 100 | 2.38 | 4.03 | 1.34 | BLOCKSBIAS, schematic |
| bias: rise of ogate above its settled level after the power-down release (mV) | ≤ 5 | 0.0 | 0.0 | 0.0 | BLOCKSBIAS, schematic |
| bias: outputs settled to 0.1% after the release (ns) | ≤ 5 | 3.03 | 4.63 | 1.88 | BLOCKSBIAS, schematic |
| bias: pgate peak to peak, 20 to 40 ns after the release (mV) | ≤ 0.1 | 0.000001 | 0.000001 | 0.000000 | BLOCKSBIAS, schematic |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 10.69 | 3.79 | 10.83 | BLOCKSBIAS, schematic |
| largest DAC step, nominal devices (LSB) | ≤ 1.3 | 1.21 | 1.29 | 1.17 | BLOCKSBIAS, schematic |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | 0 | **−10.1** | −4.8 | BLOCKSBIAS, schematic |
| simulated oscillator periods of the blocks bench | ≤ 600 | 478 | 453 | 535 | BLOCKSBIAS |
| lock time, reset release to lock, worst over the sweep (µs) | ≤ 5 | 3.88 | 4.34 | 4.12 | BLOCKSBIAS, model with the logic |
| lowest closed-loop bandwidth after trim (MHz) | ≥ 4 | 4.30 | 4.26 | 4.14 | BLOCKSBIAS, model |
| highest closed-loop bandwidth after trim (MHz) | ≤ 8 | 6.18 | 6.25 | 5.94 | BLOCKSBIAS, model |
| jitter-transfer peaking (dB, stretch) | ≤ 1 | 0.84 | 0.97 | **1.03** | BLOCKSBIAS, model |
| lock held through a 0 to 100 °C ramp, both ways | 1 | 1 | 1 | 1 | BLOCKSBIAS, model |
| largest phase error over the last 20 cycles after a 40 ps step (ps) | ≤ 25 | 7.83 | 4.78 | 5.34 | LOOPBIAS, settling run, schematic with a behavioural ring and divider |
| BBPD imbalance over the last 20 cycles | ≤ 4 | 4 | 4 | 4 | LOOPBIAS, settling run, schematic with a behavioural ring and divider |
| integral correction from one LSB low (LSB) | ≥ 0.5 | 0.94 | 0.82 | 1.07 | LOOPBIAS, settling run, schematic with a behavioural ring and divider |
| BBPD imbalance over the 8 cycles before the step | ≤ 4 | 2 | 2 | 0 | LOOPBIAS, transistor run, schematic |
| phase drift before the step (ps a cycle) | ≤ 2 | 1.14 | 0.69 | 1.57 | LOOPBIAS, transistor run, schematic |
| static phase error, mean of the 8 cycles before the step (ps) | ≤ 15 | 0.20 | 5.48 | 1.92 | LOOPBIAS, transistor run, schematic |
| static error plus drift over α (ps) | ≤ 15 | 8.10 | 10.39 | 14.33 | LOOPBIAS, transistor run, schematic |
| ring periods in each divided cycle, fewest and most | 16 | 16, 16 | 16, 16 | 16, 16 | LOOPBIAS, transistor run, schematic |
| correction over the 2 cycles after the step, over the model's | 0.75 to 1.4 | 0.85 | 0.90 | 0.78 | LOOPBIAS, transistor run, schematic and model |
| fitted α over the model's α | 0.8 to 1.25 | 0.88 | 0.85 | 0.86 | LOOPBIAS, transistor run, schematic |
| model against the transistor run, 16 cycles after its step (% of the step) | ≤ 20 | 11.0 | 7.4 | 16.2 | LOOPBIAS, transistor run, schematic and model |
| model against the settling run, 40 cycles after its step (% of the step) | ≤ 20 | 13.5 | 7.6 | 10.4 | LOOPBIAS, settling run, schematic with a behavioural ring and divider and model |
| supply power in lock (mW) | ≤ 20 (tt) | 1.38 | | | LOOPBIAS, transistor run, schematic |
| CPU time of the loop bench (s) | 1800 | 1380 | 1406 | 1573 | CI-11 |
| logic bench failures, of 34 cases | 0 | 0 | | | logic bench (build/logic_below_band_final, commit 17e2b93), model with the logic |
| outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

Figures in bold miss their limit. Bandwidth is the −3 dB point of the model's jitter transfer with both paths, the BBPD linearised at each case's own rms phase error (σ in the blocks table below, for the case of lowest bandwidth). The model's rows are the worst over 225 to 275 MHz in steps of 0.5 MHz (101 references), every band that the logic's search can pick at each (floor and floor+1 of every count, compared as the logic compares them), every count reading of the trim with an error of one either way, and the oscillator noise from half the budget's share to the whole, 928 to 1048 cases a corner, none of which fails calibration. The lock time is taken at every reference with one start phase and at all four start phases at the references of the sweep's extreme trims (116 runs a corner). The jitter, spur and flow rows are not built yet. At the loop bench's 3 ps step every loop row is met at every corner. With only that step moved to 2.9 or 3.1 ps every ss and ff transistor run is still in lock, but at ss and 2.9 ps the fitted α ratio (0.78) and the model agreement (24.6%) miss, and at ff and 3.1 ps the static error plus drift over α reads 14.90 ps against 15 (runs LOOPBIAS29 and LOOPBIAS31 of commit 88712e7, doc/notes/bias-startup-kick.md). On the cells before the bias start-up was sensed on ogate the ss transistor run was out of lock at all three steps (doc/notes/powerdown-dac-feed.md). signoff/pending lists that spread under static_error_source.

The blocks bench fits the loop model from its own runs. Its figures below come from runs BLOCKSBIAS-tt, BLOCKSBIAS-ss and BLOCKSBIAS-ff and are from the schematic, except the σ and the oscillator noise, which are the model's. Those runs shared the machine's eight simulation slots with other benches, so their CPU time is not that of a quiet run.
| figure | tt | ss | ff |
|---|---|---|---|
| target band, lock code | 5, 122.2 | 2, 156.7 | 12, 135.1 |
| DAC span near the target band (% of frequency) | 50.7 | 40.4 | 52.3 |
| DAC step near the target band (MHz per LSB) | 8.05 | 6.10 | 8.11 |
| DAC LSB, full scale (µA) | 2.84, 725 | 2.52, 642 | 3.89, 993 |
| drift of a fixed band and code, 0 to 100 °C (%) | 1.65 | 0.78 | 0.94 |
| transconductor gain into the tail (mS) | 1.89 | 1.52 | 2.41 |
| pump current, codes 0 and 7 (µA) | 13.0, 27.7 | 11.9, 23.0 | 16.3, 36.3 |
| worst pump up/down mismatch over vmid ± 150 mV (%) | 10.1 | 15.4 | 5.9 |
| α at mid pump code, target band | 0.164 | 0.101 | 0.143 |
| trim count difference, codes 16 and 240 | 117 | 89 | 119 |
| BBPD decision point after ref_clk (ps) | 1.23 | 2.23 | −0.28 |
| PFD reset pulse (ps) | 51.1 | 70.2 | 39.8 |
| σ of the phase error at which the BBPD is linearised (ps, model) | 3.37 | 2.54 | 3.56 |
| oscillator noise in the model, budget share (ps per cycle) | 1.34 | 1.07 | 1.26 |
| CPU time of the bench (s) | 993 | 1149 | 943 |

The DAC's cells have no common-gate device, since the slow supply leaves the cells only 66 to 92 mV above the tail at the top codes. Each cell copies a reference path that ends at a node held at the tail, so its current follows ib_dac even out of saturation, and a carry changes only switches (doc/notes/dac-slow-supply-headroom.md). The reach now holds at ss, and a fixed band and code drifts 0.78% over temperature there (run BLOCKSBIAS-ss; 0.21% with the bias start-up before commit 88712e7, whose overshoot left the 100 °C reading fast, by about 0.5% in the trial of doc/notes/bias-startup-kick.md). The DAC's unit follows ib_dac within about 1% between tt and ss, so the gain-tracking row now shows gm·I_cp·R itself falling against the bias at ss (−10.1%), which the old DAC's low unit had hidden.

The mismatch bench (`make mismatch`, benches/mismatch.py) holds the matching rows at ss. signoff does not run mismatch on this kit, so the bench draws a threshold offset of 12 mV sigma for each of the 628 devices of the project's cells from seeds 1 to 20, keyed by seed, cell, instance and device so that one seed is one part in every deck (eldring/mismatch.py). Each sample is released from power-down at its own band and code nearest 4.0 GHz, its eight buffered phases are measured there and at both ends of the DAC, the DAC is swept at DC, and its pump currents and transconductor gain go with its ring and DAC tables into the trim and the model. Run MISMATCHFIX2-ss (commit b430ac8, schematic, bandwidth from the model) gave the figures below on the present cells. The phase buffers' power-down header and footer took the worst spacing from 4.15 ps (run MISMATCH-ss, commit 4fa9da4) to 4.54 ps (run MISMATCHPD-ss, commit c22d067). The bench also releases each part's bias into its loads at the nominal tail voltage and counts the parts whose bias holds a limit cycle: seed 17's did on the cells before the bias start-up was sensed on ogate (run MISMATCHBIAS-ss, commit 21cc4e0), and none does now. Seed 17 now settles at a low operating point, with its pump at 3.6 µA against 17.8 µA nominal and a model bandwidth after trim of 0.59 to 2.07 MHz (doc/notes/bias-startup-kick.md). The ring's single large instances, the buffers' 1-fin first stages, the DAC's shared dump follower and the proportional path's single-instance mirrors each draw one offset, and the rows that miss are on the pending list with the trials that fix them at a cost in simulation time. Matched buffers, ring devices, DAC cells and tail feed, and a bench that reads only settled periods over every band the search can pick, were tried and measured (doc/notes/matching-integration.md and the notes it names). They did not land. The loop bench's reading of 6 out of balance at ss with them was a misread decision, which the bench no longer makes, but the tail feed takes the ff transistor run out of lock, the trial DAC's transients crawl at ff, and the settled bench does not fit 3000 periods (doc/notes/matching-integration.md).

| figure, worst of 20 samples at ss | limit | figure | sample |
|---|---|---|---|
| adjacent-phase spacing error (ps) | ≤ 3 | **4.54** | 13 |
| duty cycle's distance from 50% (%) | ≤ 3 | 2.30 | 3 |
| smallest DAC step (LSB) | ≥ 0.1 | **−0.95** | 10 |
| start-up from power-down (ns) | ≤ 100 | 6.59 | 17 |
| bandwidth after trim (MHz) | 4 to 8 | **not printed**, the trim fails in 8 samples | |
| parts whose bias holds a limit cycle | 0 | 0 | |
| samples | ≥ 20 | 20 | |
| simulated oscillator periods, CPU time (s) | ≤ 3000 | 2828, 5067 | |

The power-down bench (benches/powerdown.py) releases the whole core at the band nearest 4.0 GHz at code 128 with the reference held at 0 V, enters power-down at 6.5 ns, holds it for 16 ns and releases it again. Over the held window from 4 ns after entry it counts the rising edges of the eight phase outputs, div8 and div16, and reads the farthest any of them strays from a rail, the current into the ring's tail through a 0 V source, the tail voltage and the supply current. signoff runs it at tt, ss and ff, at ss and 0 °C, and at ff and 100 °C at both ends of the supply. In power-down the DAC pulls ib_dac to vdd, so all its sources are off, each phase buffer's first stage is parted from its rails by a header and a footer with its output held at vss, and each divider stage's middle node is held low, so div8 and div16 rest at vss (doc/notes/powerdown-dac-feed.md). The figures below are from the power-down bench on commit 88712e7 (run PDBIAS, `signoff sim signoff/eldring.toml powerdown`, schematic), which met every row at the six conditions of the rows.

| figure, held in power-down | limit | tt | ss | ff | ss, 0 °C | ff, 100 °C, 0.665 V | ff, 100 °C, 0.735 V |
|---|---|---|---|---|---|---|---|
| output edges from 4 ns to 16 ns | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| farthest output from a rail (% of supply) | ≤ 10 | 0.001 | 0.013 | 0.0003 | 0.0003 | 0.016 | 0.015 |
| largest current into the ring's tail (µA) | ≤ 20 | 5.3 | 9.5 | 5.0 | 4.3 | 12.9 | 13.3 |
| tail voltage (mV) | | 0.47 | 2.83 | 0.33 | 0.40 | 3.11 | 3.09 |
| supply current, held and running (µA) | | 22, 1801 | 26, 1572 | 27, 2353 | 18, 1294 | 39, 2443 | 42, 2868 |
| restart after the release (ns) | ≤ 100 | 2.16 | 3.37 | 1.29 | 4.37 | 1.64 | 1.53 |

In run mode the power-down devices act only through their junctions and leakage: the ring at ss, band 1, code 128 runs 0.036% faster than without them (runs FREQPD-ss of commit c22d067 and FREQMAIN-ss of commit 6ed1953, schematic).

The crossings of the specification's ranges (ss at 0 °C; ff at 100 °C and 0.665 V; ss with the passives low; ff at 0 °C and 0.735 V with the passives high) are run by `make crossings` and tabled in doc/crossings.md. Every bench runs to its end at each. With the passives low at ss the lowest bandwidth, the reach and the drift ramp still miss, and the project row calibration_low_passives holds the trim's calibration there. There the trim's start code lies 24 to 39 codes above the lock code and the top pump code gives α of only 0.041 to 0.073, so in 33 of the 113 model start-ups the BBPD starts on the wrong side of the divided edge. 20 never raise lock and 38 raise it far from the lock code, in a false lock that the lock detector cannot see (model, doc/notes/crossing-low-passives-lock.md).

The loop bench runs the specification's two-run scheme at every corner, because the whole transistor loop takes about 50 CPU minutes. A settling run with a behavioural ring and divider fitted to the corner's own transistor ring, and every other block in transistors, starts one LSB below the balance and takes the 40 ps step after 20 cycles. From cycle 60 it stops at the first falling reference edge at which its last 20 decisions balance within 4, and at cycle 100 at the latest. The bench reads each decision at the falling edge of ref_clk, where the accumulator reads it, and replays the accumulator through those decisions against the codes sampled in the run, so that the bench and the accumulator cannot count different decisions unnoticed (doc/notes/loop-settling-decision-read.md). It gives the lock error, the BBPD balance and the integral correction over those 20 cycles, and the model is compared with it over the 40 cycles after its step, anchored at the code where it settled and deciding at its static error. A transistor run of 24 cycles, preset from one open-loop transistor run stepped between two neighbouring codes, measured from 6.5 ns after the bias has settled, with vctl held against vmid at the settling run's own offset and with the reference aligned to the divider's first edge, then takes the step after 8 cycles. It is judged over all 8 decisions before the step. Over 8 cycles, about 1/α, its mean error still leans on the preset, so it counts as in lock only while that mean plus its drift over α stays within the 15 ps static limit. In lock it gives the static phase error (the mean over those 8 cycles), the power, the fitted α, the correction over the 2 cycles after the step against the model's, and the step response that the model is compared with over the 16 cycles after the step. The model_agreement figure is the larger of the two comparisons. At ss that figure rests on where the 2^-4 gear's limit cycle stands at the step: on the cells before the power-down fix the same bench read 18.7% with the step at cycle 8 and 22.3% at cycle 16 (doc/notes/loop-transistor-judgement.md, signoff/pending). The model continues from the accumulator state replayed through the run's own decisions, with its code-to-frequency table anchored at the run's balance code. At ff every deck is held to a finer step around each reference edge from its first attempt, because a time-step collapse there would otherwise be rerun at a finer step against balance runs made at the coarser one. A transistor run that is still repeated finer gets balance runs at its own step. A run whose settling run ends more than 4 decisions out of balance prints only its imbalance, and a transistor run that is not in lock at its step prints only its pre-step figures.

The whole transistor loop at tt (`make loop`, commit 8afaa17 with the loop bench as committed there, run folder build/loop/tt) simulated 55 reference cycles after its settling run and took 2533 CPU s, so it cannot serve as the corners' run within the 30-minute budget. It starts one LSB below the transistor balance and takes the step at cycle 20. Its phase error over the last 20 cycles stays within 5.9 ps and the code rose 0.86 LSB towards balance, but its decisions are still 8 out of balance over the last 20 cycles, and before the step it drifts 3.2 ps a cycle while the integral path is still correcting, so by the bench's own rules it gives no static error, power or fitted α. Its lock transient is the one plotted.

The lock transient at tt (doc/plots/lock_transient.png) is from the whole transistor loop run above (schematic). The tuning curves at tt (doc/plots/tuning_tt.png) come from a blocks bench run at tt of the tree committed as 25d3e5b (schematic), made before the band readings were settled, so its code-128 and code-0 points may sit up to 0.65% from those of run BLOCKS2-tt.

## Logic

The logic (rtl/, top module eldring_logic) runs on ref_clk, except a saturating 10-bit counter on div8 and a watchdog on div16. After reset it searches the band with the DAC at mid code and counts div8 over 128 reference cycles at codes 16 and 240. The start code is interpolated in the square of the counts and moved by a fixed offset table. The count difference is scaled by a fixed table of the local to mean tuning slope, indexed by the start code, and the pump code is the step nearest the scaled difference against the trim centre of 82 counts. Both tables and the centre are generated by `python3 -m eldring.trim_fit` from the parameter sets in tests/cases/ (rtl/trim_tables.sv and eldring/trim_tables.py name it). The trim fails when the scaled difference lies more than seven pump steps from the centre, where no pump code holds 4 to 8 MHz.

The proportional path settles for 16 cycles, and the integral path runs through gears of 2^-1, 2^-4 and 2^-7 LSB, each ending on 4 reversals or 64 decisions. Tracking starts at 2^-10 LSB and after 256 cycles steps down to 2^-11 LSB, or 2^-12 LSB where the trim chose pump code 0, so that the integral gain follows the DAC's gain as the pump does. Lock rises after 64 tracking cycles with early and late decisions within 32 of each other and equal reference and div16 counts. In tracking, lock falls on any period whose count of divided edges between falling reference edges is other than one, on a run of 512 same-sign decisions (in hold too), on a code at an end or on loss of reference. After a slip or a run the first balanced window is spent on the recovery, and lock rises at the end of the next. A code at an end after lock sends the sequencer back to start-up to search again, and after a divider stop it waits for divided edges before it searches.

The core's inputs band_n, pump_n, cp_on_n, pd_n and code_n are active low, and each takes the complement of the logic output of the same name.

| address | write | read |
|---|---|---|
| 0 | mode[1:0] (0 run, 1 hold, 2 power-down), force band (bit 2), force pump (bit 3) | the same |
| 1 | forced band, clamped to 15 | band in use |
| 2 | forced pump, clamped to 7 | pump in use |
| 3 | none | integral code |
| 4, 5 | none | last div8 count, bits 7:0 and 9:8 |
| 6 | none | cal_fail, lock, reference lost, 0, state[3:0] |

The logic bench (benches/logic.py) runs an Icarus reset test and 34 self-checking cocotb cases around the model, on parameter sets that the blocks bench wrote at tt, ss and ff (tests/cases/model_*.json, each naming its command). Every case passes on the logic of commit 17e2b93 (build/logic_below_band_final, 34 cases, 0 failures, 0 unknown outputs after reset). A reference below a forced band fails in acquisition only while the proportional path holds the step within half a divider period, so the tt case acquisition_below_band forces pump code 7. Past half a period the BBPD takes the next divided edge and the loop can false-lock with the pump on for the whole period, which the logic cannot see; the trim's start code keeps every normal acquisition within 0.22 of a period (model). A forced band whose lock code lies past the trim's range sets cal_fail at the trim, and the band-hop cases start from the last code that the trim accepts.

## Use

Two commands do all the set-up and running. Both install the Python packages in requirements.txt first. The first runs the whole transistor loop at the typical corner, prints its figures and writes the lock transient to doc/plots/lock_transient.png:

    make loop

The second runs the unit tests and then the project's sign-off:

    make test

`make blocks CORNER=ss` runs the blocks bench at one corner, `make powerdown CORNER=ff` the power-down bench, `make logic` the logic bench, and `make bench-ring CORNER=ff` one block's own testbench, and `make crossings` the blocks bench and each block's shortest bench at the four crossings of benches/crossings.toml. Long runs print their progress (cycle or period reached) on standard error.

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at the tt, ss and ff corners and holds every figure to the limits in signoff/eldring.limits.toml. Only a verdict of SIGNOFF PASS is signed off. A verdict of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end of every run.

## Contents

| folder | contents |
|---|---|
| cells/ | one leaf subcircuit per file, with the reason for each device size beside it |
| netlists/ | the levels above the leaf cells: the core used by the loop bench and the oscillator used by the blocks bench |
| benches/ | the blocks, loop, power-down, mismatch and logic command benches, the behavioural loop deck and one testbench per block under benches/cells/ |
| rtl/ | the logic in SystemVerilog, one module a file |
| eldring/ | simulation helpers, block characterisation, the loop model, the d_cosim bridge, the logic harness and the measurement code |
| tests/ | pytest tests, Icarus testbenches, the model parameter sets of the logic bench (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the design review table, one note per design failure met and a few plots |

## Simulation cost

Every ngspice run takes one of 8 slots, each an exclusive lock on a file in the system's temporary folder, which are shared by every bench process on the machine (eldring/slots.py). A bench process holds one slot for its whole run and runs its independent decks side by side only on slots that are free at once, so a whole sign-off run keeps at most 8 simulations going and no bench waits on another bench's extra decks. The blocks bench simulates at most 600 oscillator periods a corner and prints its count.

CI aims to end within 40 minutes on 8 cores and never takes over 80. The newest whole `.ci/run` recorded here, of commit 00e3b06 (the bias start-up sensed on ogate) on a fresh clone with an empty HOME (run CI-17), took 2988 s (spec check 2118 s, fault check 833 s), over the aim, and ended SIGNOFF OPEN with all three faults caught, every failing row on the pending list and 376 unit tests passed. Its spec check is bound by the CPU time of all its benches, the mismatch bench's 5210 CPU s the largest (doc/notes/ci-time.md). The earlier whole runs and what each changed are in doc/notes/ci-time.md. The two loop runs of a corner follow each other, since the transistor run is preset from the settling run's offset and static error, and the whole transistor loop at tt takes 2533 CPU s.

## Tools

ngspice 45 with the OSDI BSIM-CMG model of the kit, Icarus Verilog 13 (also inside ngspice through d_cosim), Python 3.11 with numpy, scipy, control, cocotb, pytest and matplotlib, and `signoff`.
