# Settling run misread one decision

## What failed

The loop bench of commit 1faaeea at ss on the trial cells FEED-2 on that commit (tail-feed-matching.md, run LOOPFEED2-ss, `python3 benches/loop.py --corner ss`, schematic) reported its settling run 6 out of balance at cycle 69, as runs LOOPFEED-ss and LOOPMERGE-ss had on the trial cells (matching-integration.md). Its transistor run, preset without the settling run's static error, then drifted 1.65 ps a cycle before its step against a bound of 1.30 and gave no step response. The same cells with the settling run allowed to go on to cycle 100 (run LOOPMOST-ss, the bench of commit c6b71da) stopped at the same cycle 69 with the same reading, so the run had not been cut short by its cycle limit. LOOPMOST-ss was stopped during its transistor run, which repeated that of LOOPFEED2-ss.

## Cause

The accumulator's own balance monitor raised the stop at cycle 69, so the accumulator had counted its last 20 decisions within 4, while the bench counted 6. The bench read each decision from v(late) 20 ps before the falling edge of ref_clk, and the accumulator reads it through its bridge at the falling edge. At cycle 53 the phase error stood at +0.3 ps, close to the BBPD's decision point, and the latch resolved only about 2 ns after the rising edge. v(late) held the level of the previous late decision until about 40 ps before the falling edge, read 0.518 V 20 ps before it and 0.031 V at it. The bench counted a late decision where the accumulator took an early one.

The accumulator's codes give the check. Replayed bit-true from the preset through the decisions read 20 ps early, the codes depart from the sampled DAC codes from cycle 65 on. Read at the falling edge, they match at every cycle of the settling runs of LOOPFEED2-ss and LOOPMOST-ss and of the transistor run of LOOPFEED2-ss, and the settling run's window reads 4.

LOOPFEED-ss also stopped at cycle 69, before its limit of 70, so on the monitor, and read 6, which fits the same misread. LOOPMERGE-ss read 6 by cycle 70. Their waves were not kept, so neither was checked.

## Fix

The bench reads every decision at the falling edge of ref_clk. It then replays the accumulator through those decisions from the run's preset and gears, and stops with an error if any replayed code differs from the code sampled in the run, so that the bench and the accumulator can no longer count different decisions unnoticed. The same decisions feed the model's replay of the accumulator state, so a misread would also have moved the model comparison.

With this bench (commit a215115) the settling run on the same cells at ss stops at cycle 69 with an imbalance of 4, its transistor run is in lock at its step, and every loop row at ss is met (run LOOPREAD-ss). The cells of commit 1faaeea with the same bench stop at cycle 66 with an imbalance of 4 and give every loop figure of LOOPJ8-ss to the digits that the README shows (run LOOPREADMAIN-ss). The decisions of both runs, settling and transistor, passed the check against the codes. The figures are in tail-feed-matching.md.
