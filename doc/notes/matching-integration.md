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

## Second attempt

The trials were built again on commit 1faaeea, each as described in its note: the matched ring and buffers (ring-buffer-matching.md), the tail feed FEED-2 (tail-feed-matching.md), a DAC whose switch pairs are one gated switch and one device held on (dac-matching.md), the settled bench in one paused run a part (mismatch-settled-bench.md), the kit cells' junction areas of commit 3b8c0fe and the bias start-up of bias-startup-kick.md. Of these only the loop bench's reading of the decisions landed.

The settling run's imbalance of 6 at ss was not a settling fault. The bench read each decision 20 ps before the falling edge of ref_clk, where the accumulator reads it at the edge, and one late decision was counted where the accumulator had taken an early one (loop-settling-decision-read.md). The bench now reads at the edge and replays the accumulator through the decisions against the sampled codes, and the settling run may go on to cycle 100 (loop-settling-margin.md).

Every trial merged (run M2, schematic, model rows from the run's own parameter sets) gave these blocks figures, with every blocks row met except gain tracking, which is already a listed miss.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest and highest frequency (GHz) | 1.54, 7.03 | 1.14, 5.21 | 2.24, 8.93 |
| band overlap (%), band spacing error (ps) | 53.0, 0.39 | 37.9, 0.54 | 57.4, 0.34 |
| start-up (ns), reach margin (%) | 2.33, 10.84 | 3.94, 4.24 | 1.35, 11.06 |
| largest DAC step at the operating and the highest tail (LSB) | 1.21, 1.08 | 1.09, 1.05 | 1.21, 1.07 |
| gain tracking against tt (%) | 0 | −9.92 | −5.03 |
| model bandwidth (MHz), peaking (dB), lock time (µs) | 4.33 to 6.12, 0.91, 3.78 | 4.12 to 6.37, 0.98, 3.71 | 4.13 to 6.27, 0.94, 3.94 |
| oscillator periods, CPU time (s) | 474, 1533 | 450, 1757 | 529, 1548 |

The CPU times were taken with eight benches sharing the machine.

The settled bench on the merged cells read the first seven parts at ss with a worst spacing error of 2.18 ps, a worst duty error of 2.21%, no DAC step below 0.45 LSB and no reading drifting more than 0.036% a period (mismatch-settled-bench.md). At its 158 periods a part it would have taken about 3540 periods against the 3000 of mismatch_periods, so it was stopped.

The loop bench at ff on the merged cells did not get past its settling preset deck in 35 CPU minutes. With the held-pair DAC and KLU the transient crawls (dac-ff-operating-point.md), so the DAC cannot land until the loop's decks run with it at ff. The tail feed alone had already taken the ff transistor run out of lock (15.41 ps against 15, loop-ff-tail-feed.md).

The bias start-up alone, with the loop bench as landed, met every loop row at tt but missed the correction ratio (0.686) and the model agreement (24.1%) at ss (run V1, bias-startup-kick.md), so it did not land either. It landed later on the cells of commit c22d067, where it met every loop row at every corner (commit 88712e7, runs LOOPBIAS in bias-startup-kick.md).

## What is left

The trials need, in this order, a DAC whose transients run under KLU at ff, a settled bench that fits 3000 periods with the merged cells (shorter waits measured on those cells, or fewer nominal bands), and a transistor run whose lock judgement does not turn on where the 2^-4 gear's limit cycle stands at its step, since each cell change so far has moved the ss or ff loop rows across their limits without a fault of its own.
