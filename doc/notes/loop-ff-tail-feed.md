# Transistor run at ff out of lock with the tail feed

## What failed

On the trial cells FEED-2 on commit 1faaeea (tail-feed-matching.md) the loop bench of commit a215115 at ff (run LOOPREAD-ff, `python3 benches/loop.py --corner ff`, schematic) settled its settling run at cycle 65 with an imbalance of 4, but its transistor run was not in lock at its step. The error rose from −1.3 to +8.7 ps over the 8 cycles before the step, a drift of 1.60 ps a cycle, so the mean plus the drift over α read 15.41 ps against the static limit of 15. The run gave no step response, static error, power or model comparison.

The cells of commit 1faaeea at ff, with the same bench (run LOOPREADMAIN-ff) and with the bench of 1faaeea (run LOOPMAIN-ff), both gave the figures of LOOPJ8-ff: settling at cycle 66 with an imbalance of 4, a drift of 1.42 ps a cycle, 12.81 ps of static error plus drift, and a model agreement of 13.8%. The failure therefore comes with the cells and not with the bench.

## Cause

Not found. The tail feed moves the balance code at ff from 136.165 to 136.145 and the settling run's stop from cycle 66 to 65, and the transistor run is preset from both. In the 2^-4 gear the transistor run holds a limit cycle of about 15 cycles (loop-transistor-judgement.md), so where the preset places it decides the drift over the 8 judged cycles, as at ss in eldring:spec:model_agreement. This was not separated from a change in the loop's own gain at ff.

## Fix

None. The tail-feed cells are not in the repository, and the cells of commit 1faaeea meet the row with the bench of commit a215115. The tail feed cannot land until its transistor run at ff is in lock.
