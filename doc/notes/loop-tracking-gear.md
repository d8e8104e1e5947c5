# Step in the tracking gear does not settle the loop runs

The logic takes a locked loop's phase step in its tracking gear (2^-10), after the acquisition gears 2^-1, 2^-4 and 2^-7 have each ended on four reversals or 64 decisions. A settling run that follows that schedule into the tracking gear before its step was considered as the fix for the ff settling run, and it was checked against the settling runs before any was simulated.

The three settling runs LOOP-tt, LOOP-ss and the ff settling run of run CI-2 follow e[n+1] = (1 − α) e[n] − K (c[n] − c_lock) to within 0.24 to 0.36 ps rms, with c[n] the mean of the codes before and after the falling edge. The fitted figures and the error at which the decisions change sign are as follows.

| run | α | K (ps a cycle per LSB) | c_lock | decision point (ps) |
|---|---|---|---|---|
| settling, tt | 0.157 | 8.07 | 102.127 | −4.1 to −2.6 |
| settling, ss | 0.131 | 6.19 | 81.813 | −2.3 to −1.8 |
| settling, ff | 0.140 | 6.85 | 143.640 | −3.3 to −2.4 |
| transistor, tt | 0.145 | 7.81 | 101.864 | +0.5 to +1.7 |
| transistor, ss | 0.129 | 6.63 | 81.596 | +0.2 to +3.2 |
| transistor, ff | 0.130 | 7.04 | 143.425 | above +0.2 |

The recursion, with the accumulator bit-true and the decision taken against that point, gives the settling runs' own imbalance over their last 20 cycles (0, −2 and −8 against the runs' 2, 0 and −6). It was then run with the same figures for other gear schedules, with c_lock moved by ±0.03 LSB, the decision point by ±0.5 ps and α by ±10%.

In the 2^-10 gear the code stands still for the 40 cycles that a run can afford, so the decisions after the step balance only if the code stood within about 0.015 LSB of the point where the decisions balance (c_lock plus 0.04 to 0.06 LSB, from the decision point). The estimate that presets the settling run is within 0.03 LSB of c_lock, and the 2^-7 gear leaves the code up to about 0.05 LSB from balance when it ends on a reversal. The schedules below were run in the recursion. The imbalance is that of the fitted figures at tt, ss and ff, and the share is that of the 81 varied cases that end within 4.

| schedule | cycles | imbalance tt, ss, ff | balanced share |
|---|---|---|---|
| 2^-4 for 18 decisions, then 2^-7, step at cycle 20 (the bench) | 50 | 0, −2, −8 | 60% |
| 2^-4 for 16, then 2^-10, step at cycle 20 | 50 | 10, 8, 2 | 31% |
| the same | 60 | 16, 20, 14 | 2% |
| 2^-4 for 16, 2^-7 to the step at cycle 20, then 2^-10 | 50 | 10, 0, −6 | 31% |
| the same | 60 | 14, 16, 10 | 17% |
| the logic's gears from 2^-4, step on entering 2^-10, 40 cycles after it | 92 to 151 | 6, 18, 8 | 33% |
| the same, step 60 cycles into 2^-10 | 152 to 211 | 2, 4, 6 | 77% |

The logic's schedule needs 61 to 84 cycles before it reaches the tracking gear, at about 15 CPU seconds a cycle, and even 60 cycles into that gear it leaves the code off balance in a quarter of the cases. A search over fixed schedules of 60 cycles or fewer (14 to 24 decisions in 2^-4, then 2^-7 for up to 24 decisions or to the end, then 2^-10, with the step at cycle 10 to 28 and 30 to 40 cycles after it) found none that balanced more than 73% of the cases. The settling run therefore keeps its gears (2^-4 for 18 decisions, then 2^-7), and it now runs until its decisions balance (loop-settling-balance.md).

The transistor run keeps the 2^-4 gear for the same reason. It lasts 8 cycles before its step, and in the 2^-10 gear a preset 0.05 LSB off its own balance would hold the error about 2 ps from the decision point for all of them. The model is compared with it in the same gear.
