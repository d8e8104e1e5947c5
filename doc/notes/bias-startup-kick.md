# Bias start-up kick and seed 17's limit cycle

## What failed

At the power-down release the start-up kick pulled the core's pgate far below its operating point before the core's ngate had risen, and the kick lasted until ngate turned the sense device on. The output mirror's gate (ogate) then rose to 0.492 V against its settled 0.380 V at ss, 0.70 ns after the release, and every output current was 131% high at that moment and still 5.9% high 2.6 ns after the release (run BIASMAIN-ss, and mismatch-tail-settling.md for the ring).

Seed 17 held a limit cycle of 22.3 mV peak to peak on pgate near 0.95 GHz at ss (mismatch-seed17.md), and every other seed and the nominal part were still below 0.001 mV. On the cells of commit 21cc4e0 (those of c22d067, with the power-down in the DAC, buffers and divider) the mismatch bench's release of each seed's bias at the nominal tail voltage (run MISMATCHBIAS-ss) reads the same part: pgate swings 23.75 and 23.49 mV about its slow settling over 20 to 30 ns and 30 to 40 ns, so the row bias_limit_cycles reads 1 against its maximum of 0. The nominal part's ogate rises 149.3, 112.7 and 172.9 mV above its settled level at tt, ss and ff, and its outputs settle to 0.1% in 4.33, 6.14 and 2.82 ns (run BIASMAIN2, the release deck on commit 21cc4e0 at each blocks run's tail voltage).

## Cause

The start-up branch of seed 17 is not off at its operating point. The part's offsets put its PTAT core at a much lower current than the nominal part's (ngate about 0.24 V against 0.282 V), and at that ngate the sense device (nsense, lvt 2 fins on ngate) no longer holds the kick node down against nup_b. At the end of the run the kick node sat at 0.173 V in seed 17 against 25 mV in the nominal part, and nkick drew 138 nA from pgate against 2 nA. The kick then closes a second loop around the core, from pgate through ngate, nsense and the kick node back to pgate, with a pole at each of the three nodes, and that loop oscillates.

With the kick held off, seed 17 settles with no limit cycle, but at a low operating point. In a trial run of 100 ns with nsense as a 4-fin slvt device, its core diode carries 0.97 µA against the nominal 3.88 µA at ss, and its outputs give 9.1 µA into the ring's tail source against the nominal 18.5 µA. The offsets of the core diode (Ncore_n, +25 mV) and of the PMOS diode (Ncore_p, +23 mV against +2 mV on its copy) take about two thirds of the core's PTAT voltage, and the voltage across rptat falls from 66 to 23 mV. The spread of the other seeds' outputs is also wide (15.0 to 27.9 µA into the tail source at ss), which is a matter for the matching of the core and is not changed here.

The slow settling of the nominal part is the core's own loop. Near its operating point the core settles with a time constant of about 0.85 ns at ss, set by the current of the core and the capacitance on pgate and ngate (the 10 fF filters before the fix and the gates of the output and copy devices).

## Fix

Commit 88712e7 puts the fix in cells/bias.sp. The kick is sensed on ogate instead of ngate, both by the sense device and by the lower pull-up device (nup_b). ogate follows pgate within the output diode's own time constant, while ngate waits for the core's feed device to charge it, so the kick now ends before the core passes its operating point. The sense device is a slvt device of 8 fins, so that the kick ends with ogate well below its settled level at every corner and stays off in seed 17. nkick is an rvt device of 80 nm, so that pgate falls slowly enough at ff for ogate to end the kick before pgate passes its operating point. The filters on pgate and ngate were cut from 10 fF to 5 fF, which shortens the core's own settling. nup_b on ogate also draws less standing current (0.40 µA against 1.40 µA at ss in the trial on commit 1faaeea). The bias cell's own bench (`python3 -m eldring.sim benches/cells/bias.sp`, run BIASCELL on commit 88712e7) completes its supply-ramp run with its 20 ps step at tt, ss and ff, so the cut filters do not bring back the abort of bias-powerdown-timestep.md, and its release to 90% of the settled current takes 1.39, 2.23 and 0.77 ns, against 0.34 ns at ss and 0.13 ns at ff with the cell of commit 21cc4e0.

The outputs now approach their settled values from below. The release deck's figures of the nominal part, at each blocks run's own tail voltage:

| corner | ogate overshoot, before (mV) | ogate overshoot, fix (mV) | outputs settled to 0.1%, before (ns) | outputs settled to 0.1%, fix (ns) |
|---|---|---|---|---|
| tt | 149.3 | 0.0 | 4.33 | 3.03 |
| ss | 112.7 | 0.0 | 6.14 | 4.63 |
| ff | 172.9 | 0.0 | 2.82 | 1.88 |

The before figures are run BIASMAIN2 (commit 21cc4e0), the fix's are runs BLOCKSBIAS-tt, -ss and -ff (commit 88712e7), whose tail voltages the BIASMAIN2 decks took. The settled output currents move by less than 0.1% (ib_tail at ss 18.519 to 18.506 µA), because the old kick device leaked a few nA into pgate at the operating point.

Over the 20 seeded parts at ss no part holds a limit cycle and none overshoots (run MISMATCHFIX2-ss, commit b430ac8, each part's bias released at the nominal tail voltage of 0.5246 V). Seed 17 no longer cycles but settles at a low operating point: its pgate swings 0.00093 mV about its slow settling over 20 to 30 ns and under 0.00001 mV over 30 to 40 ns, its mean moves 0.00064 mV between the two windows, and its outputs settle to 0.1% in 14.79 ns. It gives 9.09 µA into the ring's tail source against 18.51 µA nominal, 9.67 µA to the DAC and 2.40 µA to the transconductor, whose feed is the PTAT core's current alone. The other 19 parts settle in 3.56 to 5.89 ns and give 14.99 to 27.89 µA into the tail source. The matching of the core is not changed here.

| part | settled (ns) | ib_tail (µA) | ib_dac (µA) | ib_vtoi (µA) | ib_cp (µA) |
|---|---|---|---|---|---|
| 1 | 3.56 | 25.69 | 24.57 | 34.24 | 21.86 |
| 2 | 5.24 | 14.99 | 13.77 | 19.21 | 14.33 |
| 3 | 3.61 | 23.88 | 22.67 | 25.33 | 23.65 |
| 4 | 4.97 | 21.03 | 23.85 | 21.73 | 21.19 |
| 5 | 4.04 | 21.67 | 15.00 | 25.20 | 19.06 |
| 6 | 4.21 | 22.97 | 21.60 | 17.33 | 20.23 |
| 7 | 3.87 | 21.16 | 20.91 | 37.11 | 18.32 |
| 8 | 5.12 | 17.53 | 23.17 | 24.15 | 14.65 |
| 9 | 4.69 | 19.59 | 16.10 | 21.77 | 18.62 |
| 10 | 4.43 | 18.26 | 17.02 | 20.02 | 18.04 |
| 11 | 5.07 | 22.92 | 22.17 | 29.08 | 23.55 |
| 12 | 4.64 | 15.04 | 16.90 | 10.49 | 14.97 |
| 13 | 4.84 | 16.31 | 16.78 | 17.24 | 19.11 |
| 14 | 3.94 | 27.89 | 24.69 | 35.39 | 29.17 |
| 15 | 5.09 | 18.03 | 17.59 | 31.87 | 14.93 |
| 16 | 4.46 | 23.55 | 19.24 | 30.86 | 22.59 |
| 17 | 14.79 | 9.09 | 9.67 | 2.40 | 8.04 |
| 18 | 5.89 | 19.21 | 14.20 | 16.33 | 16.81 |
| 19 | 5.25 | 21.95 | 18.23 | 21.60 | 14.73 |
| 20 | 3.88 | 20.05 | 21.59 | 20.62 | 19.16 |

On the cells before the fix (run MISMATCHBIAS-ss) every part overshot by 78.3 to 133.7 mV, and seed 17 held its cycle to the end of the 40 ns run, so its outputs never settled.

## Attempts

The fix was first tried as trial BIAS-KICK on commit 1faaeea, with the same cell change, a 25 ns release deck and the three blocks rows. It was reverted because one loop bench run at ss on it read a correction ratio of 0.686 and a model agreement of 24.1% (run V1, see Loop bench below). Those ss rows turn on the draw: on the cells of commit c22d067 the ss transistor run was out of lock at maximum steps of 2.9, 3 and 3.1 ps (runs LOOPPD29-ss, LOOPPD-ss, LOOPPD31-ss, doc/notes/powerdown-dac-feed.md), so one draw could not judge the trial. It was brought up to the present cells and judged on the loop bench at every corner (Loop bench below).

The start-up trials, each a change on the cell of commit 1faaeea, were run at the nominal part (overshoot of ogate and settling of the outputs, 25 ns release deck).

| trial | tt (mV, ns) | ss (mV, ns) | ff (mV, ns) |
|---|---|---|---|
| nsense slvt 4 fins, still on ngate | | 96.4, 5.85 | |
| nsense lvt 2 fins on ogate, nup_b on ogate | | 21.9, 6.39 | |
| nsense lvt 4 fins on ogate, nup_b on ogate | 48.3, 4.42 | 3.3, 6.95 | |
| nsense slvt 4 fins on ogate, nup_b on ogate | 29.8, 4.99 | 0.0, 7.24 | |
| as above with 5 fF filters | 33.4, 1.54 | 0.0, 3.21 | 48.7, 1.30 |
| as above with nkick rvt 40 nm | 5.0, 2.52 | 0.0, 3.95 | 24.1, 1.49 |
| as above with nsense 8 fins | 0.0, 2.66 | 0.0, 4.13 | 14.5, 1.62 |
| as above with nkick 80 nm (the fix) | 0.0, 3.03 | 0.0, 4.63 | 0.0, 1.88 |

A follower from vdd to ngate, gated by the kick node, was also tried beside the sense on ogate so that ngate would be charged with pgate. It settled sooner (5.1 to 5.7 ns at ss with 10 fF filters) but overshot by 17 to 32 mV, and it was dropped.

## Effect on the blocks bench

The ring now starts later at ss (it starts sooner at tt and ff), because the tail current is still 63% low 1 ns after the release and 7% low at 2.6 ns (trial on commit 1faaeea). The bench's readings are taken later in turn, and they are closer to settled. In the trial a run of band 2 at code 157 from power-down at ss (run DRIFTCHECK-ss, 20 ns) read −1.06% against its settled frequency at 4 ns, −0.07% at 6 ns and −0.003% at 8 ns, where the cell before read +1.87%, +0.23% and +0.03%. The drift run at 100 °C with the cell before read band 2 at code 156 as 4.0149 GHz, while the same part settles at 3.9998 GHz at code 157, one LSB (6.2 MHz) higher, so that reading was about 0.5% fast and the drift at ss was understated; with the fix the same reading was 3.9988 GHz against 3.9990 GHz settled. On the present cells the drift at ss reads 0.78% against 0.21% before, for the same reason.

The blocks bench on commit 88712e7 (runs BLOCKSBIAS-tt, -ss and -ff, `python3 benches/blocks.py --corner X`, schematic, model rows from the model) against the same bench on commit c22d067 (runs BLOCKSPD):

| figure | limit | BLOCKSPD-tt | BLOCKSBIAS-tt | BLOCKSPD-ss | BLOCKSBIAS-ss | BLOCKSPD-ff | BLOCKSBIAS-ff |
|---|---|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 (GHz) | ≤ 3.6 | 1.57 | 1.569 | 1.16 | 1.158 | 2.29 | 2.287 |
| highest frequency, band 0 at code 255 (GHz) | ≥ 4.4 | 7.08 | 7.076 | 5.20 | 5.196 | 9.05 | 9.050 |
| worst overlap of adjacent bands (%) | ≥ 3 | 51.6 | 51.54 | 36.7 | 36.41 | 55.4 | 55.41 |
| worst adjacent-phase spacing error (ps) | ≤ 3 | 0.40 | 0.419 | 0.59 | 0.541 | 0.34 | 0.333 |
| start-up from power-down (ns) | ≤ 100 | 3.37 | 2.38 | 1.32 | 4.03 | 1.88 | 1.34 |
| drift of a fixed band and code, 0 to 100 °C (%) | | 1.71 | 1.65 | 0.21 | 0.78 | 1.08 | 0.94 |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 10.68 | 10.69 | 4.26 | 3.79 | 10.81 | 10.83 |
| largest DAC step (LSB) | ≤ 1.3 | 1.21 | 1.210 | 1.29 | 1.292 | 1.17 | 1.168 |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | 0 | 0 | −10.1 | −10.12 | −4.8 | −4.80 |
| lowest and highest bandwidth after trim (MHz) | 4 to 8 | 4.29, 6.18 | 4.30, 6.18 | 4.17, 6.30 | 4.26, 6.25 | 4.13, 5.85 | 4.14, 5.94 |
| jitter-transfer peaking (dB, stretch) | ≤ 1 | 0.79 | 0.84 | 0.93 | 0.97 | 1.01 | 1.03 |
| lock time, worst over the sweep (µs) | ≤ 5 | 3.90 | 3.88 | 3.97 | 4.34 | 4.44 | 4.12 |
| lock held through a 0 to 100 °C ramp, both ways | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| simulated oscillator periods | ≤ 600 | 507 | 478 | 381 | 453 | 552 | 535 |
| bias overshoot (mV) | ≤ 5 | | 0.0 | | 0.0 | | 0.0 |
| bias outputs settled to 0.1% (ns) | ≤ 5 | | 3.03 | | 4.63 | | 1.88 |
| bias pgate ripple over 20 to 40 ns (mV) | ≤ 0.1 | | 0.000001 | | 0.000001 | | 0 |

Every row holds where it held before. The stretch peaking row misses at ff as before, now by 0.03 dB, and its pending row says so.

## Measurement

The release deck is eldring.characterise.bias_release. It holds the bias with its loads in the core, which are the ring's tail source and power-down devices (the ring cell cut to the devices on ib_tail, tail, pd and pdb, under the ring's own instance and device names), the DAC at code 128 with its power-down on pd, the transconductor at rest with the loop filter, and the pump's bias at its middle code with up and down off. The tail is held at a given voltage, the supply rises over 50 ps with power-down held, every node starts at 0 V with vmid and vctl preset to half the supply, and power-down is released at 0.2 ns. The run is 40 ns long with a 5 ps maximum step and gear integration, because trap left the pump line's sensed current alternating by 0.6% from point to point at ff. Its late windows are 20 to 30 ns and 30 to 40 ns. The overshoot is the peak of ogate after the release above its mean over both windows, the settling time is the time after the release from which every output current stays within 0.1% of its mean over both windows, and the ripple is the peak to peak of pgate over both windows. In each window pgate's swing is its peak to peak about a quadratic fitted over that window, which takes a slow settling off and leaves a cycle, and the bench prints the change of pgate's mean from the first window to the second as the drift. A part holds a limit cycle when its swing over 30 to 40 ns is above 0.01 mV and above half its swing over 20 to 30 ns. A seeded part's deck is written by the mismatch bench's own Part, so a seed's bias, loads and tail source carry the same offsets as in the core.

The blocks bench prints the nominal figures at its corner at its own tail voltage (bias_overshoot_mv, bias_settle_ns and bias_ripple_mv, with limits of 5 mV, 5 ns and 0.1 mV, and the late swing and drift). The mismatch bench releases each seed's bias at the nominal tail voltage at code 128 on the target band and prints bias_cycling_parts, the parts that hold a limit cycle, with a limit of 0 at ss (row bias_limit_cycles), the largest late swing and the lowest output into the tail source, and one line a part.

| run | what | commit | source |
|---|---|---|---|
| MISMATCHBIAS-ss | `python3 benches/mismatch.py --corner ss`, the cells before the fix | 21cc4e0 | schematic, bandwidth from the model |
| MISMATCHFIX-ss | the same bench on the fix, start-up allowance twice the nominal start-up | 88712e7 | schematic, bandwidth from the model |
| MISMATCHFIX2-ss | the same bench on the fix, start-up allowance 1.5 times the nominal start-up | b430ac8 | schematic, bandwidth from the model |
| BIASMAIN2-tt, -ss, -ff | characterise.bias_release with nominal devices at the tail voltages of runs BLOCKSBIAS (0.5014, 0.5246 and 0.5003 V) | 21cc4e0 | schematic |
| BLOCKSBIAS-tt, -ss, -ff | `python3 benches/blocks.py --corner X` | 88712e7 | schematic, model rows from the model |
| BIASCELL-tt, -ss, -ff | `python3 -m eldring.sim benches/cells/bias.sp --corner X`, and at ss and ff on commit 21cc4e0 | 88712e7 | schematic |
| LOOPBIAS-tt, -ss, -ff | `python3 benches/loop.py --corner X` | 88712e7 | schematic and model |
| LOOPBIAS29-ss, -ff and LOOPBIAS31-ss, -ff | the same bench with only MAX_STEP in benches/loop.py set to 2.9 or 3.1 ps | 88712e7 | schematic and model |
| PDBIAS | `signoff sim signoff/eldring.toml powerdown`, every condition of the power-down rows | 88712e7 | schematic |

The trial runs on commit 1faaeea (trial BIAS-KICK) used a 25 ns deck with one late window of 12 to 25 ns: BIASMAIN-tt, -ss and -ff (the cell before, nominal, and seed 17 at ss), BIASSEEDS-ss (nominal and seeds 1 to 20 at a 0.5247 V tail), BIAS-tt and BIAS-ff (0.496 V tail), BIASTRIAL (the start-up trials above), BLOCKS-tt, -ss and -ff, BLOCKSMAIN-ss, BIASCELL-ss and -ff, and DRIFTCHECK-ss (core.run_oscillator for band 2 at code 157 from power-down, 20 ns, 3 ps step, the frequency over two periods against the mean after 16 ns). Those trials before the change to gear integration used trap, and the one trial that was run again with gear moved by 0.005 ns.

## Loop bench

The trial on commit 1faaeea, with the loop bench of commit a215115 (run V1, `python3 benches/loop.py --corner X`, schematic), met every loop row at tt, with a model agreement of 10.1%, an imbalance of 4 before the step and a static error plus drift over α of 6.98 ps. At ss its settling run stopped at cycle 72 with an imbalance of 4, but its transistor run's correction over the 2 cycles after the step was 0.686 of the model's (limit 0.75 to 1.4) and its model agreement 24.1% (limit 20), against 1.21 and 18.7% on the bias of 1faaeea (run LOOPJ8-ss). The run at ff was stopped before its end.

On the present cells (commit 88712e7, runs LOOPBIAS-tt, -ss and -ff, schematic and model) the loop bench meets every loop row at every corner at its 3 ps maximum step, where the cells of commit c22d067 were out of lock at ss and read a correction ratio of 0.628 at ff (runs LOOPPD-ss and LOOPPD-ff). No row that those cells met at 3 ps misses, so the draws at other steps were not needed to judge the fix. They were run at ss and ff all the same, with only MAX_STEP in benches/loop.py changed (runs LOOPBIAS29 and LOOPBIAS31), to show how far the rows sit from their limits.

| figure | limit | tt, 3 ps | ss, 2.9 ps | ss, 3 ps | ss, 3.1 ps | ff, 2.9 ps | ff, 3 ps | ff, 3.1 ps |
|---|---|---|---|---|---|---|---|---|
| static error plus drift over α (ps) | ≤ 15 | 8.10 | 10.04 | 10.39 | 13.33 | 12.38 | 14.33 | 14.90 |
| static phase error (ps) | ≤ 15 | 0.20 | 4.38 | 5.48 | 4.20 | 2.13 | 1.92 | 2.32 |
| correction over the 2 cycles after the step, over the model's | 0.75 to 1.4 | 0.85 | 0.83 | 0.90 | 0.89 | 0.92 | 0.78 | 0.92 |
| fitted α over the model's α | 0.8 to 1.25 | 0.88 | **0.78** | 0.85 | 0.83 | 0.93 | 0.86 | 0.91 |
| model agreement, larger of the two runs (%) | ≤ 20 | 13.46 | **24.58** | 7.63 | 13.82 | 17.31 | 16.24 | 16.97 |
| BBPD imbalance before the step | ≤ 4 | 2 | 0 | 2 | 2 | 0 | 0 | 2 |

On the cells of commit c22d067 the same draws were out of lock in all three at ss (static error plus drift over α 16.41, 15.36 and 17.24 ps) and read correction ratios of 0.917, 0.628 and 0.770 at ff (runs LOOPPD29, LOOPPD and LOOPPD31, doc/notes/powerdown-dac-feed.md). With the fix every draw is in lock. At ss the 2.9 ps draw misses the α ratio and the model agreement, because its transistor run takes up the step faster than the model, as the ss runs before did at other draws (loop-transistor-judgement.md), and at ff the static error plus drift over α of the 3.1 ps draw is 0.1 ps inside its limit. The rows are met at the bench's step, which is what CI runs, and the spread over the draws is kept in signoff/pending (static_error_source).

## Mismatch bench

The old mismatch bench on the trial of commit 1faaeea (run V1-mismatch-ss) gave a worst spacing error of 4.15 ps (seed 13), a worst duty error of 2.38%, a smallest DAC step of −0.95 LSB and a start-up of up to 7.06 ns (seed 17, whose core sits at a quarter of the nominal current), with 8 samples whose trim fails in some case.

With the fix the ring approaches its frequency from below, and the nominal start-up of band 3 at ss, from which the mismatch bench sizes each sample's start-up allowance, rose from 0.60 ns to 4.01 ns. With the allowance at twice that start-up the bench on commit 88712e7 took 3099 oscillator periods (run MISMATCHFIX-ss) against the 3000 of mismatch_periods, where the cells before took 2017 (run MISMATCHBIAS-ss). Every part started within 1.5 times the nominal start-up and the settling that follows it (2.49 to 4.29 ns, seed 17 in 7.14 ns), so the allowance is now 1.5 times that start-up (commit b430ac8, mismatch-startup-allowance.md), and a part that starts later is still run again with the allowance doubled. Run MISMATCHFIX2-ss on that commit took 2828 periods (5067 CPU s beside other benches). Its figures are in the README and signoff/pending: worst spacing 4.54 ps (seed 13, 4.54 ps before), duty 2.30%, smallest DAC step −0.95 LSB (seed 10, −0.91 LSB before), start-up up to 6.59 ns (seed 17) and the trim failing in some case in 8 of 20 samples (9 before). Seed 17, at its low operating point, gives a pump current of 3.6 µA against 17.8 µA nominal and a transconductor gain of 0.68 mS against 1.52 mS, and its model bandwidth after trim is 0.59 to 2.07 MHz. On the cells before, the same DC decks gave it 7.1 µA and 1.06 mS (run MISMATCHBIAS-ss), with the kick still on at its operating point and drawing current from pgate (mismatch-seed17.md). Its matching is not reworked here.
