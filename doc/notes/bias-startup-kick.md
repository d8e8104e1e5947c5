# Bias start-up kick and seed 17's limit cycle

## What failed

At the power-down release the start-up kick pulled the core's pgate far below its operating point before the core's ngate had risen, and the kick lasted until ngate turned the sense device on. The output mirror's gate (ogate) then rose to 0.492 V against its settled 0.380 V at ss, 0.70 ns after the release, and every output current was 131% high at that moment and still 5.9% high 2.6 ns after the release (run BIASMAIN-ss, and mismatch-tail-settling.md for the ring).

Seed 17 held a limit cycle of 22.3 mV peak to peak on pgate near 0.95 GHz at ss (mismatch-seed17.md), and every other seed and the nominal part were still below 0.001 mV.

## Cause

The start-up branch of seed 17 is not off at its operating point. The part's offsets put its PTAT core at a much lower current than the nominal part's (ngate about 0.24 V against 0.282 V), and at that ngate the sense device (nsense, lvt 2 fins on ngate) no longer holds the kick node down against nup_b. At the end of the run the kick node sat at 0.173 V in seed 17 against 25 mV in the nominal part, and nkick drew 138 nA from pgate against 2 nA. The kick then closes a second loop around the core, from pgate through ngate, nsense and the kick node back to pgate, with a pole at each of the three nodes, and that loop oscillates.

With the kick held off, seed 17 settles with no limit cycle, but at a low operating point. In a trial run of 100 ns with nsense as a 4-fin slvt device, its core diode carries 0.97 µA against the nominal 3.88 µA at ss, and its outputs give 9.1 µA into the ring's tail source against the nominal 18.5 µA. The offsets of the core diode (Ncore_n, +25 mV) and of the PMOS diode (Ncore_p, +23 mV against +2 mV on its copy) take about two thirds of the core's PTAT voltage, and the voltage across rptat falls from 66 to 23 mV. The spread of the other seeds' outputs is also wide (15.0 to 27.9 µA into the tail source at ss), which is a matter for the matching of the core and is not changed here.

The slow settling of the nominal part is the core's own loop. Near its operating point the core settles with a time constant of about 0.85 ns at ss, set by the current of the core and the capacitance on pgate and ngate (the 10 fF filters and the gates of the output and copy devices).

## Fix

The fix below was tried as trial bias BIAS-KICK on commit 1faaeea (cells/bias.sp changed as described, with a release deck characterise.bias_release in eldring/characterise.py, blocks rows bias_overshoot_mv at most 5 mV, bias_settle_ns at most 5 ns and bias_ripple_mv at most 0.1 mV, and a unit test of the deck's reading). It is not in the repository, because the loop bench at ss failed two rows with it (see Loop bench below).

The kick is sensed on ogate instead of ngate, both by the sense device and by the lower pull-up device (nup_b). ogate follows pgate within the output diode's own time constant, while ngate waits for the core's feed device to charge it, so the kick now ends before the core passes its operating point. The sense device is a slvt device of 8 fins, so that the kick ends with ogate well below its settled level at every corner and stays off in seed 17 (its kick node settles at 1.6 mV and nkick draws 23 pA). nkick is an rvt device of 80 nm, so that pgate falls slowly enough at ff for ogate to end the kick before pgate passes its operating point. The filters on pgate and ngate were cut from 10 fF to 5 fF, which shortens the core's own settling. nup_b on ogate also draws less standing current (0.40 µA against 1.40 µA at ss, and the bias bench's supply current at ff and 25 °C falls from 65.3 to 62.8 µA). The bias bench's supply-ramp run completes at ss and ff with its 20 ps step (runs BIASCELL-ss and BIASCELL-ff), so the cut filters do not bring back the abort of bias-powerdown-timestep.md. Its release time to 90% of the settled current is 0.77 ns at ff, against 0.13 ns with the cell of main.

The outputs now approach their settled values from below. Release figures of the nominal part are given in the table below.

| corner | ogate overshoot, main (mV) | ogate overshoot, fix (mV) | outputs settled to 0.1%, main (ns) | outputs settled to 0.1%, fix (ns) |
|---|---|---|---|---|
| tt | 149.3 | 0.0 | 4.33 | 3.03 |
| ss | 112.7 | 0.0 | 6.14 | 4.63 |
| ff | 172.9 | 0.0 | 2.82 | 1.88 |

The settled output currents move by less than 0.1%, because the old kick device leaked about 2 nA into pgate at the operating point.

| corner | ib_tail (µA) | ib_dac (µA) | ib_vtoi (µA) | ib_cp (µA) |
|---|---|---|---|---|
| tt | 20.182 to 20.179 (−0.014%) | 20.395 to 20.392 (−0.014%) | 20.821 to 20.817 (−0.019%) | 19.940 to 19.937 (−0.014%) |
| ss | 18.519 to 18.506 (−0.067%) | 18.591 to 18.579 (−0.066%) | 20.801 to 20.784 (−0.085%) | 18.192 to 18.180 (−0.066%) |
| ff | 24.992 to 24.982 (−0.042%) | 25.228 to 25.218 (−0.042%) | 25.330 to 25.316 (−0.058%) | 24.738 to 24.727 (−0.041%) |

Over the seeded parts at ss no part overshoots by more than 0.03 mV and no part holds a limit cycle.

| part | overshoot (mV) | settled (ns) | pgate ripple, 12 to 25 ns (mV) | ib_tail (µA) |
|---|---|---|---|---|
| nominal | 0.00 | 4.63 | 0.00000 | 18.51 |
| 1 | 0.00 | 3.56 | 0.00000 | 25.69 |
| 2 | 0.00 | 5.24 | 0.00000 | 14.99 |
| 3 | 0.00 | 3.61 | 0.00000 | 23.88 |
| 4 | 0.00 | 4.97 | 0.00000 | 21.03 |
| 5 | 0.00 | 4.04 | 0.00000 | 21.67 |
| 6 | 0.00 | 4.21 | 0.00000 | 22.97 |
| 7 | 0.00 | 3.86 | 0.00000 | 21.16 |
| 8 | 0.00 | 5.12 | 0.00000 | 17.53 |
| 9 | 0.00 | 4.69 | 0.00000 | 19.59 |
| 10 | 0.00 | 4.43 | 0.00000 | 18.26 |
| 11 | 0.00 | 5.07 | 0.00000 | 22.92 |
| 12 | 0.00 | 4.64 | 0.00000 | 15.04 |
| 13 | 0.00 | 4.84 | 0.00000 | 16.31 |
| 14 | 0.00 | 3.94 | 0.00000 | 27.89 |
| 15 | 0.00 | 5.09 | 0.00000 | 18.03 |
| 16 | 0.00 | 4.46 | 0.00000 | 23.55 |
| 17 | 0.03 | 13.76 | 0.19717 | 9.09 |
| 18 | 0.00 | 5.89 | 0.00000 | 19.21 |
| 19 | 0.00 | 5.25 | 0.00000 | 21.95 |
| 20 | 0.00 | 3.88 | 0.00000 | 20.05 |

On main, seed 17 reads 133.6 mV, does not settle within the run and holds 22.29 mV of ripple. Its 0.197 mV now is the slow settling of its low operating point and not a cycle, and it is above the 0.1 mV that the nominal part is held to. Seeds 2, 8, 11, 15, 18 and 19 settle between 5.07 and 5.89 ns.

The start-up trials, each a change on the cell of main, were run at the nominal part.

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

The ring now starts later at ss (it starts sooner at tt and ff), because the tail current is still 63% low 1 ns after the release and 7% low at 2.6 ns. The bench's readings are taken later in turn, and they are closer to settled. A run of band 2 at code 157 from power-down at ss (run DRIFTCHECK-ss, 20 ns) reads −1.06% against its settled frequency at 4 ns, −0.07% at 6 ns and −0.003% at 8 ns, where the cell of main reads +1.87%, +0.23% and +0.03%. The drift run at 100 °C of the blocks bench on main read band 2 at code 156 as 4.0149 GHz, while the same part settles at 3.9998 GHz at code 157, one LSB (6.2 MHz) higher, so that reading was about 0.5% fast and the drift of 0.45% at ss was understated. With the fix the same reading is 3.9988 GHz against 3.9990 GHz settled.

| figure | limit | FINAL-tt | BLOCKS-tt | BLOCKSMAIN-ss | BLOCKS-ss | FINAL-ff | BLOCKS-ff |
|---|---|---|---|---|---|---|---|
| lowest frequency, band 15 at code 0 (GHz) | ≤ 3.6 | 1.57 | 1.568 | 1.159 | 1.158 | 2.29 | 2.286 |
| highest frequency, band 0 at code 255 (GHz) | ≥ 4.4 | 7.08 | 7.075 | 5.200 | 5.195 | 9.05 | 9.047 |
| worst overlap of adjacent bands (%) | ≥ 3 | 51.6 | 51.58 | 36.63 | 36.44 | 55.4 | 55.44 |
| worst adjacent-phase spacing error (ps) | ≤ 3 | 0.39 | 0.405 | 0.549 | 0.535 | 0.33 | 0.327 |
| start-up from power-down (ns) | ≤ 100 | 3.41 | 2.29 | 1.79 | 4.10 | 1.87 | 1.31 |
| drift of a fixed band and code, 0 to 100 °C (%) | | 1.71 | 1.65 | 0.45 | 0.78 | 1.08 | 0.94 |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 10.68 | 10.67 | 4.15 | 3.80 | 10.84 | 10.82 |
| largest DAC step (LSB) | ≤ 1.3 | 1.21 | 1.210 | 1.292 | 1.292 | 1.17 | 1.168 |
| DAC step near the target band (MHz per LSB) | | 8.04 | 8.046 | 6.153 | 6.099 | 8.11 | 8.105 |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | 0 | 0 | −10.15 | −10.13 | −4.8 | −4.80 |
| lowest and highest bandwidth after trim (MHz) | 4 to 8 | 4.34, 6.21 | 4.33, 6.23 | 4.10, 6.22 | 4.30, 6.22 | 4.14, 5.84 | 4.14, 5.86 |
| jitter-transfer peaking (dB) | ≤ 1 | 0.84 | 0.82 | 1.12 | 0.87 | 0.98 | 0.99 |
| lock time, worst over the sweep (µs) | ≤ 5 | 3.90 | 3.91 | 3.74 | 4.19 | 4.12 | 4.15 |
| simulated oscillator periods | ≤ 600 | 506 | 475 | 393 | 453 | 557 | 532 |
| bias overshoot (mV) | ≤ 5 | | 0.0 | 112.7 | 0.0 | | 0.0 |
| bias outputs settled to 0.1% (ns) | ≤ 5 | | 3.03 | 6.14 | 4.63 | | 1.88 |
| bias pgate ripple (mV) | ≤ 0.1 | | 0 | 0.00006 | 0.000001 | | 0.000009 |

BLOCKSMAIN-ss repeats every figure of FINAL-ss in the README apart from the CPU time. The model rows at ss moved because the DAC's step near the target band reads 0.9% lower, which lowers the model's α at mid pump code from 0.1026 to 0.1007 and raises the σ at which the BBPD is linearised from 2.80 to 2.97 ps. The peaking row at ss now passes, but by a margin that a change of 1 or 2% in the gains can take away, so it is not counted as fixed by this change.

## Measurement

The release deck is eldring.characterise.bias_release. It holds the bias with its loads in the core, which are the ring's tail source and power-down devices (the ring cell cut to the devices on ib_tail, tail and pd, under the ring's own instance and device names), the DAC's reference at code 128, the transconductor at rest with the loop filter, and the pump's bias at its middle code with up and down off. The tail is held at a given voltage, every node starts at 0 V with vmid and vctl preset to half the supply, and power-down is released at 0.2 ns. The run is 25 ns long with a 5 ps maximum step and gear integration, because trap left the pump line's sensed current alternating by 0.6% from point to point at ff. The overshoot is the peak of ogate after the release above its mean over 12 to 25 ns, the settling time is the time after the release from which every output current stays within 0.1% of its mean over 12 to 25 ns, and the ripple is the peak to peak of pgate over 12 to 25 ns. A seeded part takes its offsets through characterise.seeded, which writes them with eldring/mismatch.py over the core's cells as the mismatch bench's Part does, so a seed's bias, loads and tail source carry the same offsets as in the core. The blocks bench prints the nominal figures at its corner at its own tail voltage (bias_overshoot_mv, bias_settle_ns and bias_ripple_mv), with limits of 5 mV, 5 ns and 0.1 mV.

| run | what | commit | source |
|---|---|---|---|
| BIASMAIN-tt, BIASMAIN-ss, BIASMAIN-ff | the release deck with the bias cell of main (1faaeea), nominal, and seed 17 at ss | trial BIAS-KICK on 1faaeea | schematic |
| BIASSEEDS-ss | characterise.bias_release at ss, tail 0.5247 V, nominal and seeds 1 to 20 | trial BIAS-KICK on 1faaeea | schematic |
| BIAS-tt, BIAS-ff | characterise.bias_release, tail 0.496 V, nominal | trial BIAS-KICK on 1faaeea | schematic |
| BIASTRIAL | the trials above, with the release deck before it was committed | 1faaeea cells | schematic |
| BLOCKS-tt, BLOCKS-ss, BLOCKS-ff | `python3 benches/blocks.py --corner ss` (and `--corner tt`, `--corner ff`) | trial BIAS-KICK on 1faaeea | schematic, model rows from the model |
| BLOCKSMAIN-ss | the same bench at ss with the bias cell of main in place of the fix | trial BIAS-KICK on 1faaeea | schematic, model rows from the model |
| BIASCELL-ss, BIASCELL-ff | `python3 -m eldring.sim benches/cells/bias.sp --corner ss` (and `--corner ff`), and at ff with the bias cell of main | trial BIAS-KICK on 1faaeea | schematic |
| DRIFTCHECK-ss | core.run_oscillator for band 2 at code 157 from power-down, 20 ns, 3 ps step, with the fix and with the bias cell of main, the frequency over two periods against the mean after 16 ns | trial BIAS-KICK on 1faaeea | schematic |

The tail voltages are the nominal tail at code 128 on the target band (0.5247 V at ss, from tail-feed-matching.md, and 0.496 V at tt and ff, from dac-matching.md). The trials before the change to gear integration used trap, and the one trial that was run again with gear moved by 0.005 ns.

## Loop bench

The loop bench on this trial bias, with the loop bench of commit a215115 (run V1, `python3 benches/loop.py --corner X`, schematic), met every loop row at tt, with a model agreement of 10.1%, an imbalance of 4 before the step and a static error plus drift over α of 6.98 ps. At ss its settling run stopped at cycle 72 with an imbalance of 4, but its transistor run's correction over the 2 cycles after the step was 0.686 of the model's (limit 0.75 to 1.4) and its model agreement 24.1% (limit 20), against 1.21 and 18.7% on the bias of 1faaeea (run LOOPJ8-ss). The run at ff was stopped before its end. The ss settling run ended at code 91.30 on band 1 against its preset of 90.47, and its transistor run had a static error of 4.44 ps and a fitted α of 0.817 of the model's. The step response at ss sits on the edge that eldring:spec:model_agreement in signoff/pending describes, and which cell change moves it across was not separated.

The old mismatch bench on the same trial (run V1-mismatch-ss) gave a worst spacing error of 4.15 ps (seed 13), a worst duty error of 2.38%, a smallest DAC step of −0.95 LSB and a start-up of up to 7.06 ns (seed 17, whose core sits at a quarter of the nominal current), with 8 samples whose trim fails in some case.
