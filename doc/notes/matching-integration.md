# Matching trials merged, and the loop at ss

## What failed

The matching work was done as four trials on commit 43c80ed, one block each, and then merged into one tree: the phase buffers and the ring's stage devices (ring-buffer-matching.md, trial cells RB-T2), the DAC (dac-matching.md, trial DAC DAC-v4a), the ring's tail source with the transconductor's mirrors (tail-feed-matching.md) and a mismatch bench that reads only settled periods (mismatch-settled-bench.md). The loop bench at ss on the merged tree (run LOOPMERGE-ss, `python3 benches/loop.py --corner ss`, schematic) failed rows that are met on main.

| figure at ss | limit | LOOPJ8-ss (main) | LOOPMERGE-ss |
|---|---|---|---|
| settling run, imbalance over its last 20 cycles | ≤ 4 | 4 | 6, not settled by cycle 70 |
| lock error, static error, integral correction | | given | not given, since the run did not settle |
| model against the transistor run, 16 cycles (%) | ≤ 20 | 18.7 | 23.0 |
| transistor run, imbalance and drift before the step (ps a cycle) | 4, 2 | 2, 1.28 | 2, 1.07 |
| static error plus drift over α (ps) | ≤ 15 | 14.64 | 12.14 |
| fitted α over the model's | 0.8 to 1.25 | 0.85 | 0.83 |
| CPU time of the bench (s) | | 1047 | 2446 |

The search of the merged tree picked band 1 at ss (3.35 to 4.71 GHz), where LOOPJ8-ss ran on band 2. The merged tree also held a fault that only the loop bench finds: eldring/behavioural.py copies the ring's single tail diode onto ib_tail for the behavioural ring, and the tail-feed trial splits that diode into eight units, so the bench stopped until the copy took every unit.

The settled bench found two more faults. It took 4226 oscillator periods at ss on the cells of 43c80ed (run MISMATCH2-ss), against the 3000 of the project row mismatch_periods, because each part made a probe run and a release run from power-down, and 28 readings drifted and were rerun. Seed 17 never settles, because its bias holds a limit cycle (mismatch-seed17.md).

## Cause

The loop rows at ss stand within a few percent of their limits (review findings 33 and 50), so any change to the blocks in the settling run can move them. The settling run at ss has the transistor DAC, bias, transconductor, pump and detectors in it, and of the four trials only the tail feed leaves the nominal DC figures unchanged to four digits. The tail-feed trial alone, merged on the same commit with the behavioural copy taking every diode unit, was then run through the loop bench at ss (run LOOPFEED-ss, schematic): its settling run ended at cycle 69, 6 out of balance, as the merged run did. Its transistor run was stopped before its end. So even a change that leaves every DC figure of the blocks bench as it was moves the ss settling run out of its bound, which says more about how little margin that row has than about the tail feed.

The bias of seed 17 oscillates at about 0.95 GHz with 22 mV on its PMOS gate line. In a bias deck of its own with every tail feed of the merged trial cells as its load (run BIASOSC-ss, 25 ns from power-down, peak to peak of pgate over 12 to 25 ns), seed 17 reads 22.3 mV and the other 19 seeds and the nominal part below 0.001 mV. Raising the gate line's capacitor from 10 to 50 fF takes seed 17 to 0.42 mV, but leaves every other seed still settling by 0.4 to 3.6 mV over the same window, and 100 fF does worse, so a larger capacitor alone is not the fix.

## Fix

The cell trials are not in the repository, and each note gives the cells precisely enough to build again. The ss settling run needs margin of its own before any of these cells can land: its imbalance is at the bound of 4 on main and 6 with the tail-feed trial. The trials then go through the loop bench at ss one at a time. The settled bench needs fewer runs a part to fit 3000 periods, and a placement from the DC decks alone was 2.6 to 15.3% off (mismatch-dc-estimate.md), so a probe run ahead of the coverage run stays, and the bias needs a start-up and core loop that stays stable over the seeded parts, with a bias bench row on its settling.
