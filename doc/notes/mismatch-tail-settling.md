# Ring settling after power-down

## What failed

The mismatch bench read its first segment 2.6 ns after the power-down release, while the ring's frequency keeps falling for about 6 ns after it. At ss with nominal devices on band 2 the reading at code 128 was 5.7% above the settled frequency, at code 0 9.8% and at code 255 1.3%.

## Cause

The bias's start-up overshoots, and every line that it feeds follows it. At the release the start-up kick pulls the core's pgate down, and the output mirror's gate (ogate) rises 25 mV above its settled 0.380 V by 1.5 ns. It then decays with a time constant of about 0.7 ns. While it is high, the output sinks draw too much current, so the ring source's gate line (ib_tail) sits 20 mV low at 1.5 ns and 4.4 mV low at 2.6 ns, and the DAC's reference line (ib_dac) is pulled from its settled 0.394 V down to 0.25 V. The ring's fixed source therefore runs high, which dominates at code 0. The DAC line recovers only as fast as the DAC's reference loop follows the bias, which dominates at mid codes. At code 255 the DAC's cells have too little headroom to follow their line (ib_dac is still 96 mV low at 2.6 ns and moves until about 10 ns), so the frequency moves least there.

The tail node's capacitance is not the cause. With 2 pF more on the tail the ring starts slower, but from 4 ns on it settles as without it. Presetting the DAC line, or every bias node, to its settled voltage does not help either, because the kick still fires at the release and pulls the lines away again.

| trial at code 128 unless given | error at 2.6 ns (%) | error at 6.0 ns (%) | drift at 6.0 ns (% a period) |
|---|---|---|---|
| as drawn | +5.74 | +0.16 | 0.048 |
| as drawn, code 0 | +9.84 | +0.17 | 0.065 |
| as drawn, code 255 | +1.32 | +0.38 | 0.041 |
| 2 pF more from tail to ground | −0.83 | +0.30 | 0.057 |
| ib_dac preset to 0.394 V | +5.26 | +0.12 | 0.036 |
| every bias output and core gate preset | +3.72 | +0.10 | 0.035 |

The error is against the frequency of the same run's last periods at 13 to 14 ns. The drift is the change of the period a period, fitted over the two periods before the given time, so a reading settles to the bench's limit of 0.05% a period at about 6 ns from the release at codes 128 and 255, and at about 6.5 ns at code 0.

The trials are run TAILSETTLE-ss (schematic, ss, nominal devices, band 2, cells of commit 43c80ed). Each deck is core.oscillator_deck for band 2 at one code, 14 ns (10 ns for the presets), 3 ps maximum step, with netlists/oscillator.sp written into the deck, a 0 V source in series with each of the DAC's and the transconductor's outputs into the tail, and the bias's ogate, ngate and pgate, ib_tail, ib_dac, ib_vtoi, vctl and vmid written out. The presets are `.ic` lines with power-down released at 1 ps. A run with the kick device (nkick) left out never started, so the kick is needed.

## Fix

A trial bench waited 5.8 ns after the release before its first reading, took that reading at code 128 and judged every reading by its drift (mismatch-settled-bench.md). It is not in the repository, so the mismatch bench of commit 1faaeea still reads its first segment at 2.6 ns. Starting at code 255 alone does not settle the ring sooner, since the bias moves the same way at every code. It also hides the DAC line, which is still moving about 8 ns after the release. The reading at code 255 passes, and the line's remaining error shows in the next reading after a step down (in run MISMATCH2-ss most reruns were the probe's code 128 reading after its code 255 reading, doc/notes/mismatch-bench.md).

The bias's own fix is a shorter kick, which ends before the core reaches its operating point, so that ogate does not overshoot. It is in the cells since commit 88712e7 (bias-startup-kick.md), so the figures of this note are those of the bias before it. The ring now approaches its frequency from below, the nominal start-up of band 3 at ss is 4.01 ns against 0.60 ns before, and the mismatch bench's first reading follows its start-up allowance of 1.5 times that start-up (run MISMATCHFIX2-ss).
