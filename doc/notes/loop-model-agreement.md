# Model and transistors part after the step at tt

The transistor run at tt (loop resistor 6 kΩ, 2^-4 gear) and the model's step response from the same error before the step differ by up to 11.5 ps, 28.7% of the 40 ps step, against the specification's 20%. Their proportional gains seemed to agree (alpha fitted from the transistor run 0.174, the model's 0.162 from the bench's own gm, pump current, resistor and dF/dI), and the first cycles after the step agree within 4 ps. They part from the fifth cycle on. The transistor error overshoots to +15.8 ps and stays above +9 ps to the end of the run, while the model's overshoot peaks at +11.4 ps and it returns sooner.

The difference comes after the error has crossed zero, where the integral path acts. The 2^-4 gear moves the code by a sixteenth of an LSB a decision, and the DAC step near the lock code measured 7.8 MHz per LSB in the transistor ring, against the slope of the model's table there, which is taken from the fitted ring at the preset run's currents. The transistor run ends 16 cycles after the step, so the comparison covers those 16 cycles and not the 40 that the model agreement row names.

## Cause

The model was started at its own lock code with a residue of 0, so its accumulator stood at lock when the step came. The transistor run's accumulator did not. It was preset at the balance code (101.991), its first seven decisions were all early, and at the edge before the step it held 101.553, below the lock that the run's own cycles show (101.864) by 0.31 LSB, which is a drift of about 2.4 ps a cycle. After the step the transistor loop therefore carried this offset on top of the integral path's own correction, and the model did not.

The accumulator of a run can be replayed bit-true from its preset through the run's own decisions, sampled just before each falling edge of ref_clk. The replay gives every code of the tt run, and of the earlier transistor runs kept under build/loop at tt and ss.

The run's cycles also follow the model's equations closely. A least-squares fit of e[n+1] = (1 − α) e[n] − K (c[n] − c_lock) over its 22 cycles, with c[n] the mean of the codes before and after the falling edge, leaves 0.42 ps rms. The fit gives α 0.150, K 7.9 ps a cycle per LSB and c_lock 101.864. The same fit of the later run (build/model2/tt_1) gives 0.145, 7.87 and 101.867. The other suspects were checked against the run as follows.

| Suspect | Transistor run | Model | Finding |
| --- | --- | --- | --- |
| DAC slope near lock | 7.84 MHz/LSB (balance runs), 7.9 ps a cycle per LSB (fit) | 7.90 MHz/LSB | agree within 1% |
| gear | 2^-4 | 2^-4 | same |
| decision timing | the decision at edge n moves the code at the next falling edge | same | same, since the replay gives every code |
| sigma-delta truncation | RTL | bit-true copy | same once the state is the same |
| latency from code to frequency | half a period, plus about 0.06 of a period | half a period | under 1% of the step |
| starting state | value 101.553 and its residue, 0.31 LSB below lock | lock code, residue 0 | the main cause |
| alpha | 0.150 (fit with both codes) | 0.162 | model 8% high |
| BBPD decision point in the loop | between +0.5 and +1.7 ps of divider lag (tt_1) | -0.77 ps (blocks bench) | model decides about 2 ps early |

Weighting the code before the falling edge by 0.55 instead of 0.5 lowers the fit's residual to 0.17 ps. The ring periods of the run give the same answer. A ring period that starts in the first 250 ps after the falling edge has moved by 69% of a code step, and one that starts in the next 250 ps by 94%. The DAC and the tail therefore add about 0.2 ns to the half period, which the model leaves out.

## Fix

The bench now starts the model from the run's own state at the edge before the step. The accumulator is replayed from the preset through the run's decisions (model.replay), and the bench stops if the replayed codes differ from the run's. The model's table is scaled so that the balance code runs at the target (model.anchored), which puts both loops the same distance from lock, and step_response continues from the replayed accumulator. The fit that the loop bench prints as alpha_fit regresses on the code after the falling edge alone and gives 0.174 and 0.107 on the two tt runs, so it is not a measure of alpha.

## State

The corrected comparison on the stored final_tt run gives 14.1%. The loop bench at tt in build/model2/tt_1 (balance code 101.909 from the balance runs that hold vctl against vmid) gives model_error_pct 14.51 against the 20% limit. Driven by that run's own codes, the model follows it within 7.3% of the step. With its own decisions, the model takes the same codes as the run up to cycle 18. The decisions first part at cycle 15, where the model's error is +1.5 ps and the run's -1.3 ps. A diagnostic run of the model with the run's own alpha (0.150), its decision point (+1.1 ps) and its lock code (101.865) comes within 1.3% of the step. The model's equations therefore reproduce the run when they are given the run's own figures, and what remains is in three of the model's parameters. They are the proportional gain from the block figures, the BBPD offset from the blocks bench, which differs from the decision point in the loop by about 2 ps, and the balance code, 0.044 LSB above the run's own lock. None of them was changed to match the run.

The transistor run still ends 16 cycles after the step. A run of 40 cycles after the step adds 24 cycles at about 30 CPU seconds each, so about 12 CPU minutes a corner, and the bench already takes 34 CPU minutes at tt. In the 2^-4 gear the loop is in its bang-bang limit cycle by then. A fitted recursion of the run shows that over 40 cycles the difference moves between 16% and 25% of the step when the lock code moves by 0.13 LSB. Those cycles would test the timing of single decisions more than the loop's response.
