# Settling run's length after the step

The settling run stops at the first falling edge from cycle 60 on at which its last 20 decisions balance within 4 (loop-settling-balance.md). Since commit c6b71da it may go on to cycle 100, 80 cycles after the step, where it gave up at cycle 70 before. The stop rule, the window, the limit of 4 and the gears are unchanged, so a run that balanced by cycle 70 stops where it did.

## The loop's own behaviour

Two settling runs at ss with the decisions read where the accumulator reads them (loop-settling-decision-read.md) show where the balance comes. Both ran the bench of commit a215115 (`python3 benches/loop.py --corner ss`), LOOPREAD-ss on the trial cells FEED-2 on commit 1faaeea (tail-feed-matching.md) and LOOPREADMAIN-ss on the cells of commit 1faaeea. Both are from the schematic, with the behavioural ring and divider fitted to the corner's transistor ring.

| figure at ss | LOOPREADMAIN-ss, cells of 1faaeea | LOOPREAD-ss, trial cells FEED-2 |
|---|---|---|
| early decisions in a row after the step (cycles) | 20 to 35, 16 | 20 to 36, 17 |
| code lost to them (LSB) | 0.125 | 0.133 |
| last cycle of the late surplus that wins it back | 60 | 57 |
| stop, first balanced window from cycle 60 | cycle 66, imbalance 4 | cycle 69, imbalance 4 |

At α near 0.13 the proportional path takes the 40 ps step's error back to within about 2 ps of the decision point in 16 to 17 cycles, and every decision in that time is early. In the 2^-7 gear each of them lowers the code by 1/128 LSB, so the code stands about 0.13 LSB below its balance once the error has decayed. At 6 to 7 ps of error a cycle per LSB (loop-tracking-gear.md) that holds the error up to 5 ps late of the decision point, and as many net late decisions are needed to win it back. That took 25 and 21 cycles, because a few decisions fall on the early side of the code's dither. A window of 20 decisions balances only once it has left most of that late surplus behind. The first balanced window therefore comes about 46 to 49 cycles after the step, against the 50 that the run had.

The step's cost in decisions is set by α, the step and the gear rather than by the blocks' DC figures, and a lower α lengthens both the early run and the late surplus. The cycle at which the code stands balanced also moves with where the code left the 2^-4 gear (loop-settling-junction.md). The limit of 70 left the settling run at ss 4 and 1 cycles of margin on the two sets of cells.

At tt and ff the same bench on the trial cells FEED-2 (runs LOOPREAD-tt and LOOPREAD-ff) stopped at cycles 60 and 65 with imbalances of 0 and 4. At tt the step was followed by 29 early decisions (cycles 20 to 48), and the first window from cycle 60 balanced in the middle of the late surplus, as loop-settling-balance.md allows. At ff 20 early decisions (cycles 20 to 39) were followed by a late surplus of two late decisions to one early one. Against the former limit of 70, the settling runs of these cells had 10, 1 and 5 cycles of margin at tt, ss and ff.

## Choice

Of the ways to give the run margin, a longer run is the one that keeps every rule. A finer gear for the step, or the tracking gear after it, leaves the balance to the preset's accuracy, and the fitted recursion of loop-tracking-gear.md balanced only 2 to 31% of its varied cases in 50 to 60 cycles with such schedules. A later window start would hold every run longer, including those that balance early. Allowing 80 cycles after the step leaves 31 cycles past the latest stop seen at ss, and costs nothing in a run that balances early. A run that never balances costs about 30 cycles more at about 15 CPU s a cycle, about 450 CPU s, within the loop bench's 90 minutes.
