# Fixed tail feed under mismatch

The ring's tail takes a fixed feed from its own tail source (a PMOS mirror of the bias's ib_tail, 16 fins of diode to 336 of copy) and the transconductor's rest current with vctl at vmid. With every device of these mirrors a single instance, each part locked at a different place on its curve, and the samples whose gain trim failed were those with a high fixed feed. In the trial cells FEED-2 those mirrors are written as repeated units, each instance with its own offset, so that every side of a mirror averages several offsets. The cells were tried on commit 43c80ed and again on commit 1faaeea (trial cells FEED-2 on commit 1faaeea), where the behavioural ring of the loop bench also copies every diode unit of the ring onto ib_tail, so that the bias sees the load that it sees in the core. They are not in the repository, because the loop bench's transistor run at ff is out of lock with them (loop-ff-tail-feed.md). The current error of a mirror goes as gm/I times the offset over the square root of the instance count on each side, so the counts were chosen from each device's share of the spread below. The fin totals, lengths and flavours are those of the single devices, so the nominal currents, ratios and headroom do not move.

| device | before | trial cells FEED-2 |
|---|---|---|
| ring, Ndiode | 16 fins | Ndiode_1 to 8, 2 fins each |
| ring, Nsource | 336 fins | Nsource_1 to 8, 42 fins each |
| bias, Ntail_n | 4 fins | Ntail_n1 to 4, 1 fin each |
| vtoi, Nref_p, Ncopy_p | 4 and 2 fins | four and two 1-fin units |
| vtoi, Nbias_n | 20 fins | four 5-fin units |
| vtoi, Nsink_a, Nsink_b | 60 fins each | six 10-fin units each |
| vtoi, Nin_a, Nin_b | 160 fins each | two 80-fin units each |
| vtoi, Nload_a, Nload_b | 72 fins each | eight 9-fin units each |
| vtoi, Nturn_p | 67 fins | eight units, five of 8 fins and three of 9 |
| vtoi, Nturn_n | 8 fins | four 2-fin units |

The unit size differs between the two sides of the tail source and of the turn mirror. In these models the current is linear in the fin count, so the ratio is exact, while the count on each side sets how far its offsets average. Equal units on both sides of the 21:1 tail source would need 88 instances for the averaging that 16 give here.

## Measurement

The measurements below were made on the trial cells of 43c80ed, whose tail-feed devices are those of the table. The trial feed bench (a Python bench of its own, not in the repository, with an option that keeps the offsets of one device group alone) holds the tail at 0.5247 V, the nominal tail at code 128 on the target band at ss (run TAILFEED-ss), and applies eldring/mismatch.py with seeds 1 to 20 at 12 mV. Its own deck holds the bias with every tail feed as its load and the ring's tail source cut from cells/ring.sp under the ring's cell and instance names, so that every device carries the offset that it has in the core. The deck reads the ring source, the transconductor and the DAC (code 0) through their own sense sources. The transconductor's gain and rest come from characterise.vtoi_gain, and the DAC's span from characterise.bias_point (codes 0 and 255). Every figure is from the schematic. The nominal part gives the same figures before and after, a ring source of 342.7 µA, a rest current of −14.8 µA, a total feed of 289.5 µA at code 0, a gain of 1517.1 µS and a feed of 0.451 of the DAC's span.

| figure at ss, seeds 1 to 20 | FEED-ss-0, cells of 43c80ed | FEED-ss-1, trial cells FEED-1 | FEED-ss-2, trial cells FEED-2 |
|---|---|---|---|
| ring tail source (µA) | 252 to 554, σ 87.2 | 253 to 578, σ 82.6 | 253 to 578, σ 82.6 |
| transconductor rest (µA) | −264 to 409, σ 154.0 | −142 to 57, σ 48.4 | −151 to 64, σ 49.5 |
| total feed at code 0 (µA) | 115 to 758, σ 167.7 | 193 to 474, σ 77.6 | 193 to 475, σ 77.3 |
| transconductor gain (µS) | 1066 to 1952, σ 213 | 1024 to 1718, σ 196 | 1156 to 1706, σ 166 |
| total feed over the DAC's span | 0.14 to 1.34, σ 0.266 | 0.35 to 0.72, σ 0.098 | 0.35 to 0.70, σ 0.097 |

Every run used the same trial feed bench, described above. FEED-ss-1 split the tail source, the bias's tail output and the transconductor's sinks, pair, loads and turn mirror. FEED-ss-2 added the sinks' bias diodes and copy, which set the pair's standing current and so the gain but not the rest current.

Sample 16 reads a rest current of 409 µA here, outside the mismatch bench's range of −261 to 298 µA. This bench holds every sample's tail at the nominal voltage, and the mismatch bench at the sample's own.

### Share of each group

Each row keeps the offsets of one group and clears all others, as σ over the same 20 seeds. Run FEED-ss-0g ran the trial feed bench on the cells of 43c80ed, and FEED-ss-1g the same bench on its own cells. The renamed units draw new offsets, so each figure also carries the luck of 20 draws (the single Ntail_n drew 8.3 mV rms over these seeds, its four units 6.7 mV rms for their mean).

| group | into the tail, before (µA) | after (µA) | gain, before (µS) | after (µS) |
|---|---|---|---|---|
| ring Ndiode | 46.2 | 21.4 | | |
| ring Nsource | 54.6 | 17.3 | | |
| bias Ntail_n | 26.2 | 21.2 | | |
| bias Nout_n | 26.3 | 26.3 | | |
| bias core and CTAT branch | 58.9 | 58.9 | 93.3 | 93.3 |
| bias Nvtoi_n | 1.4 | 1.4 | 43.6 | 43.6 |
| vtoi sinks | 73.1 | 30.9 | 55.9 | 24.9 |
| vtoi sink bias (Nref_p, Ncopy_p, Nbias_n) | 2.1 | 2.1 | 74.0 | 74.0 |
| vtoi pair | 26.2 | 18.4 | 4.7 | 3.6 |
| vtoi Nload_a | 53.9 | 22.5 | 108.6 | 47.7 |
| vtoi Nup copies | 17.9 | 17.9 | 34.8 | 34.8 |
| vtoi Nload_b | 77.5 | 16.6 | 120.1 | 29.2 |
| vtoi Nturn_p | 46.6 | 25.5 | 85.2 | 42.3 |
| vtoi Nturn_n | 36.6 | 18.8 | 40.9 | 22.3 |
| vtoi Ndown copies | 14.4 | 14.4 | 18.1 | 18.1 |
| DAC at code 0 | 11.1 | 11.1 | | |

The sink bias row of FEED-ss-1g is that of the single devices, which FEED-ss-2 then split (gain σ 196 to 166 µS over the whole part).

## What is left

With the trial cells the transconductor's rest current spreads by about a third of its former σ, and the nine output copies on each side, which were already repeated, give about 23 µA of the remaining 49 µA. The ring's source spread is then set by the bias: its PTAT core and CTAT branch (59 µA) and its output diode Nout_n (26 µA). Both move ib_dac and ib_cp with ib_tail, so the DAC's span follows them, and the feed over the span spreads by a little over a third of its former σ. They were not changed, because the core is outside the output devices and the beta multiplier's small ΔVgs would need far more units than these mirrors. The gain still spreads by 11% rms, of which the bias core (93 µS) and the bias's Nvtoi_n output (44 µS) are the largest parts.

## Corners and cost

The cell bench at ss (`python3 -m eldring.sim benches/cells/vtoi.sp --corner ss`, as `make bench-vtoi CORNER=ss` runs it, schematic) was run on the trial cells FEED-2 on commit 1faaeea (run VTOI-FEED-ss) and on the cells of commit 1faaeea (run VTOI-MAIN-ss).

| figure at ss | VTOI-MAIN-ss | VTOI-FEED-ss |
|---|---|---|
| gain (µS) | 1556.4 | 1556.4 |
| gain at the tail's low and high ends (µS) | 1574.5, 1522.7 | 1574.5, 1522.7 |
| rest current (µA) | −1.503 | −1.503 |
| chord gain at +150 and −150 mV | 0.974, 1.028 | 0.974, 1.028 |
| incremental gain over ±150 mV | 0.930 to 1.065 | 0.930 to 1.065 |
| supply (µA) | 503.2 | 503.2 |
| bandwidth (GHz) | 3.749 | 3.696 |
| step delay (ps) | 25.5 | 25.0 |
| pulse charge ratio | 0.943 | 0.941 |

On the trial cells the cell bench gave the same figures before and after at tt, ss and ff to four digits (gain 1897.3, 1556.4 and 2413.3 µS, rest −0.24, −1.50 and −0.81 µA, chord gain over ±150 mV 0.974 to 1.028, incremental 0.930 to 1.065), except the stage bandwidth, which fell by about 1% (4.52 to 4.46 GHz at tt) with the extra junction perimeter. The gain at ff against tt moves by less than 0.01%.

The blocks bench ran at ss on the trial cells FEED-1 (run TAILFEED1-ss), at ss and ff on the trial cells FEED-2 (runs TAILFEED-ss and TAILFEED-ff) and at tt on the same cells with one comment changed (run TAILFEED-tt). Its figures are from the schematic, with the model rows from the fitted sets. Against runs FINAL-ss and FINAL-ff of the results table:

| figure | FINAL-ss | TAILFEED-ss | FINAL-ff | TAILFEED-ff |
|---|---|---|---|---|
| transconductor gain (µS) | 1517 | 1517.0 | 2408 | 2408.3 |
| transconductor rest (µA) | | −14.85 | | −4.90 |
| gm·I_cp·R over the DAC unit, against tt (%) | −10.1 | −10.15 | −4.8 | −4.78 |
| DAC reach margin (%) | 4.15 | 4.15 | 10.84 | 10.83 |
| α at mid pump code | 0.103 | 0.1026 | 0.143 | 0.1430 |
| highest frequency (GHz) | 5.20 | 5.20 | 9.05 | 9.05 |
| lowest, overlap, spacing, start-up | 1.16, 36.6, 0.55, 1.79 | 1.16, 36.6, 0.56, 1.79 | 2.29, 55.4, 0.33, 1.87 | 2.29, 55.4, 0.33, 1.87 |
| model bandwidth, lowest and highest (MHz) | 4.10, 6.22 | 4.13, 6.22 | 4.14, 5.84 | 4.14, 5.84 |
| model peaking (dB) | 1.12 | 0.97 | 0.98 | 0.98 |
| model lock time (µs) | 3.74 | 3.77 | 4.12 | 4.12 |

TAILFEED1-ss gave the same block figures as TAILFEED-ss to the digits shown, and model rows of 4.13 and 6.22 MHz, 0.93 dB and 4.05 µs. The model rows at ss move with changes of the measured tables far below the digits shown, and the peaking and lock time turn on the trim's and the search's discrete choices, so the fall of the peaking at ss is not a property of these cells.

The core's oscillator deck holds 618 device lines before, 671 with the cells of FEED-ss-1 and 678 with those of FEED-ss-2. The band-3 oscillator deck of the blocks bench at ss, run on the old and new cells side by side under the same load, took 78.2 and 81.3 CPU s with the cells of FEED-ss-1, and 94.3 and 106.4, 91.3 and 97.1, and 80.0 and 84.0 CPU s with those of FEED-ss-2, so the final cells cost about 5 to 13% (8% on average) in every oscillator deck.

At tt, run TAILFEED-tt gave a gain of 1890 µS, a rest of −4.04 µA, α of 0.1638, a reach margin of 10.68%, 1.57 to 7.08 GHz, 51.6% overlap, 0.40 ps spacing, 3.41 ns start-up, 1.70% drift, model bandwidths of 4.33 and 6.21 MHz, 0.85 dB and 3.87 µs, against 1.89 mS, 0.164, 10.68%, 1.57 to 7.08 GHz, 51.6%, 0.39 ps, 3.41 ns, 1.71%, 4.34 and 6.21 MHz, 0.84 dB and 3.90 µs in run FINAL-tt.

## Loop at ss

The loop bench at ss (`python3 benches/loop.py --corner ss`, schematic, model rows from the corner's fitted set) ran on the trial cells FEED-2 on commit 1faaeea with the bench of that commit (run LOOPFEED2-ss), and with the bench of commit a215115 (run LOOPREAD-ss), which reads each decision where the accumulator reads it and lets the settling run go on to cycle 100 (loop-settling-decision-read.md, loop-settling-margin.md). The cells of commit 1faaeea ran beside it with the bench of commit a215115 (run LOOPREADMAIN-ss). LOOPJ8-ss is the earlier run of those cells with the bench of the time.

| figure at ss | LOOPJ8-ss | LOOPREADMAIN-ss | LOOPFEED2-ss | LOOPREAD-ss |
|---|---|---|---|---|
| settling run, stop cycle and imbalance | 4 | 66, 4 | 69, misread as 6 | 69, 4 |
| lock error (ps) | 3.59 | 3.59 | not given | 5.07 |
| integral correction (LSB) | 0.84 | 0.842 | not given | 0.904 |
| settling run's static error (ps) | | 0.79 | not given | 1.03 |
| transistor run, imbalance and drift before the step (ps a cycle) | 2, 1.28 | 2, 1.283 | 0, 1.649 | 2, 1.259 |
| static error plus drift over α (ps) | 14.64 | 14.64 | 17.56, not in lock | 14.63 |
| static phase error (ps) | 5.25 | 5.25 | not given | 5.41 |
| correction over 2 cycles against the model's | 1.21 | 1.213 | not given | 1.212 |
| fitted α over the model's | 0.85 | 0.850 | not given | 0.851 |
| model against the transistor run (%) | 18.7 | 18.69 | not given | 18.61 |
| model against the settling run (%) | 9.4 | 9.37 | not given | 10.85 |
| power (mW) | | 1.126 | not given | 1.126 |
| CPU time of the bench (s) | 1047 | 1275 | 1604 | 1446 |

Every loop row at ss is met in LOOPREAD-ss, and the model agreement stays at 18.6%, against 23.0% in run LOOPMERGE-ss of the merged trials. matching-integration.md gives band 2 for LOOPJ8-ss, while the three runs here picked band 1, as LOOPMERGE-ss did, and LOOPREADMAIN-ss still gives every figure of LOOPJ8-ss to the digits shown. On band 1 both sets of cells found the same balance code (90.784), and their transistor runs agree within 0.2 ps in every error, 0.002 in every ratio and 0.1 percentage point in the model agreement, so the tail feed does not move the model agreement at ss.

In LOOPFEED2-ss the misread made the settling run count as unsettled, so the transistor run was preset without the settling run's static error, and it drifted out of lock. LOOPMERGE-ss read its settling run unsettled in the same way, so its transistor run also started without that static error, which moves where the 2^-4 gear's limit cycle stands at the step (eldring:spec:model_agreement in signoff/pending). That could account for its 23.0%, but it was not separated from the other merged trials.

## Loop at tt and ff

The same bench ran on these cells at tt and ff (runs LOOPREAD-tt and LOOPREAD-ff, trial cells FEED-2 on commit 1faaeea with the bench of commit a215115, schematic).

| figure | LOOPREAD-tt | LOOPREAD-ff |
|---|---|---|
| band, balance code | 5, 121.728 | 12, 136.145 |
| settling run, stop cycle and imbalance | 60, 0 | 65, 4 |
| lock error (ps) | 11.64 | 2.76 |
| integral correction (LSB) | 0.953 | 1.037 |
| transistor run, imbalance and drift before the step (ps a cycle) | 4, 1.090 | 2, 1.599 |
| static error plus drift over α (ps) | 8.10 | 15.41, not in lock |
| static phase error (ps) | 0.57 | not given |
| correction over 2 cycles against the model's | 0.898 | not given |
| fitted α over the model's | 0.909 | not given |
| model against the transistor run and the settling run (%) | 14.37, 12.87 | not given |
| power (mW) | 1.385 | not given |
| CPU time of the bench (s) | 1354 | 1548 |

Every loop row at tt is met. At ff the settling run settled, but the transistor run's error rose from −1.3 to +8.7 ps over the 8 cycles before its step, so its mean plus its drift over α came to 15.41 ps against the static limit of 15, and the run gave no step response. The cells of 1faaeea at ff gave the figures of LOOPJ8-ff with this bench and with their own (12.81 ps, loop-ff-tail-feed.md), so the tail feed cannot land until the ff transistor run is in lock.

## Leaner trial

A leaner set (run FEED-ss-3, the trial cells FEED-2 with Ndiode as four 4-fin units, Nsink_a and Nsink_b as four 15-fin units each, Nload_a and Nload_b as four 18-fin units each and Nturn_p as four units of 17, 17, 17 and 16 fins) has 20 devices fewer. It gave a rest current of −138 to 83 µA (σ 60.5), a total feed of 197 to 505 µA (σ 82.6) and a feed over the span of 0.35 to 0.72 (σ 0.113) over the same seeds, with the same nominal figures. The cells of the trial cells FEED-2 were kept, since the rest current's σ is a fifth smaller there for about 3% of device count.

## Not yet run

The mismatch bench has not run on these cells, so the trim's failures per sample and the bandwidth of the worst sample are not known yet. The blocks bench has run only on the trial cells of 43c80ed.
