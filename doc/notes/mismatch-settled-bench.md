# Settled mismatch bench, a trial

This bench was written as a replacement for benches/mismatch.py of commit 1faaeea and is not in the repository. Its run at ss took more oscillator periods than the project row mismatch_periods allows and failed seed 17, and on the merged trial M2 it was on course for about 3540 periods (Merged trial M2, below). It is described here precisely enough to build again on commit 1faaeea. The bench draws 20 seeded parts at ss with a threshold offset of 12 mV sigma on every device instance of the core's cells (eldring/mismatch.py). It measures each part's ring, phase buffers and tail feeds on the transistors, reads every oscillator figure only from periods that have settled, and then runs the loop model on each part's own measurements for the bandwidth after trim. It starts with its own nominal characterisation, which is the blocks bench's band runs and DC decks at the corner.

## Run of a part

Each part takes one oscillator run from power-down with every node at 0 V. ngspice runs it in pipe mode and pauses after each round of readings, through a session class that the trial added to eldring/core.py (OscillatorSession). While it waits, the bench reads the round, runs the part's DC decks where they are due and chooses the next round, whose band and code steps are then written into the same transient. A reading taken again and an end placed on the part's table therefore continue the run instead of starting a new one.

| round | readings | read for |
|---|---|---|
| release | the nominal band at code 128 | start-up, the tail voltage for the DC decks, the part's frequency ratio to the nominal part |
| probe | the nominal band at codes 0 and 255, then every other band at code 255 that the search picks on the nominal table scaled by that ratio and that lies inside the range | the part's row on the nominal band, the ring's tail current at code 0, the top ends |
| placement | every end of the coverage not met yet, from the highest code down, with every reading that drifted | spacing, duty and the rebuilt table |
| further | ends still not met (at most one more placement) and readings that drifted again | as above |

The DC decks after the release give the part's DAC table, bias point, transconductor gain and rest current, and pump currents at the release reading's tail voltage. They run again if that reading drifted and settles later. A time-step collapse starts the part's run again from power-down at three quarters of the step, at most twice, and the time lost is counted. No part collapsed in the run below.

## Settled readings

Each reading is taken over the last two periods of its segment. The wait ahead of it depends on the step that leads to it, and every wait is a named constant in the bench.

| step before the reading | constant | wait (ns) |
|---|---|---|
| release of power-down | FIRST_SETTLE | 5.8 |
| code step down | STEP_DOWN_SETTLE | 2.5 |
| code step up | STEP_UP_SETTLE | 3.5 |
| step away from code 255 | TOP_SETTLE | 4.0 |
| band change at a fixed code | BAND_SETTLE | 0.4 |

The bias overshoots at the release and keeps the ring 5 to 10% fast for about 6 ns at ss (mismatch-tail-settling.md), which sets FIRST_SETTLE. The release reading is placed at code 128, because the DAC's reference line is still moving about 8 ns after the release and shows at mid codes. A first reading at code 255 would hide it and pass it on to the next reading. The ring settles slowly after a step away from code 255, and a step up settles more slowly than a step down. The waits come from run SETTLECAL-ss (schematic, ss, nominal devices, band 2, one oscillator run of core.oscillator_deck on commit 1faaeea with the code stepped at 8, 12, 16, 20, 24 and 28 ns), which gave the drift below over the three edges of each phase before the given time.

| step | at (ns) | drift 2.0 ns after it | 2.5 ns | 3.0 ns | 3.5 ns | 4.0 ns |
|---|---|---|---|---|---|---|
| release to code 128 | 0.2 | +0.592 | +0.640 | +0.689 | +0.649 | +0.487 |
| code 128 to 255 | 8 | −0.180 | −0.113 | −0.075 | −0.050 | −0.040 |
| code 255 to 143 | 12 | +0.423 | +0.243 | +0.128 | +0.054 | +0.024 |
| code 143 to 92 | 16 | +0.075 | +0.026 | +0.010 | +0.005 | +0.003 |
| code 92 to 48 | 20 | +0.037 | +0.014 | +0.007 | +0.004 | +0.003 |
| code 48 to 0 | 24 | +0.060 | +0.028 | +0.014 | +0.007 | +0.006 |
| code 0 to 155 | 28 | −0.143 | −0.071 | −0.040 | −0.017 | −0.007 |

The drift is in % a period. After the release the same run read +0.078 at 5.5 ns, +0.035 at 6.0 ns and +0.013 at 7.0 ns.

Every reading carries its drift, which is the least-squares slope of the period against its index over the measured periods of each of the eight phases, over that phase's mean period, averaged over the phases (measure.period_drift, which the trial added to eldring/measure.py). A reading whose drift exceeds 0.05% a period is not used. It is read again in the next round with twice its wait, or, straight after its own segment, with its own wait once more, which doubles its time at the setting. A reading that still drifts at its third attempt fails the part. A reading with too few edges is read again in the same way, with its window taken from its own last periods.

A failed part leaves the bench's rows unprinted apart from the nominal figures, the sample count, the oscillator periods and the CPU time, prints every reading it took, and the bench exits with an error. The worst figures of the parts that finished are printed on lines that are not rows.

## Coverage

The spacing and duty rows hold over every band that the logic's search can pick in the part and every code of that band inside 3.6 to 4.4 GHz. The bands are the model's own choice (model.search_picks on the part's table, floor and floor+1 of every count) over the reference sweep of 225 to 275 MHz in steps of 0.5 MHz. For each such band the ends are the lowest and highest codes whose frequency lies inside the range, code 0 and code 255 included where they do.

The part's table is the nominal table scaled to the probe's row on the nominal band, joined along the part's own pooled DAC table. Each band with readings is then scaled by the ratio of its readings to that table, interpolated along the DAC's share of its full scale and held beyond the outermost readings, so the row passes through every reading. A row that then falls with code, where two readings lie close in code on a DAC that steps back, is pooled as the DAC table is. The table is rebuilt after every round, and the bands and ends are found again. An end at code 0 or 255 must have been read at that code, and any other end must have a reading of its band within 1.5% of the range's own end (3.6 or 4.4 GHz). An end not met is placed at its code on the table as it then stands, for at most two placements, and a part whose ends are still not met fails. The spacing and duty of a part are the worst over every settled reading of one of its bands that lies inside the range widened by the same 1.5%.

## Start-up check of a mismatched ring

measure.start_time asks every adjacent spacing to lie within a tenth of the ideal spacing. A mismatched ring keeps spacing errors of its own that can exceed that tolerance (seed 1 of the first run at ss held 3.5 ps from phase 0 to phase 1 at 4.32 GHz, against 2.9 ps allowed), and then it never counts as started. The bench therefore takes each phase's mean offset over the release reading's periods off its edges before it calls measure.start_time, so a ring counts as started once its edges repeat their own settled pattern within the same tolerance. The spacing row judges the pattern itself.

## Printed figures

Beside the rows, the bench prints for the nominal part and each sample the fixed feed into the tail at code 0 (the DAC at code 0 and the transconductor with vctl at vmid, from characterise.bias_point), the ring's tail current at code 0 from the probe, the transconductor's rest current, and gm·I_cp·R over the DAC unit with its ratio to the nominal part's, beside the result of that part's gain trim in the model. Over the parts it prints the lowest and highest value and the rms distance from the nominal value. Under each part it prints its coverage and every reading with its round, attempt, wait, frequency, spacing, duty and drift. The bench's oscillator periods count every run, the nominal characterisation and the failed parts included (project row mismatch_periods, at most 3000).

## Results

Run MISMATCH-SETTLED-ss (`python3 benches/mismatch.py --corner ss --folder build/mismatch-ss`, the trial bench described here on commit 1faaeea and its cells, seeds 1 to 20, schematic, bandwidth from the model on each part's measurements) ran to its end in 3741 CPU s. Seed 17 failed, because its bias holds a limit cycle (mismatch-seed17.md) and its release reading still drifted −1.229% a period at its third attempt, so the bench printed no row apart from the nominal figures, the sample count, the periods and the CPU time, and exited with an error. The figures below are the worst of the other 19 parts, from the lines of the bench that are not rows.

| figure, worst of the 19 parts | limit | MISMATCH-SETTLED-ss | part |
|---|---|---|---|
| adjacent-phase spacing error (ps) | ≤ 3 | **3.94**, 6 parts over | 1 |
| duty cycle's distance from 50% (%) | ≤ 3 | 2.62 | 18 |
| drift of a reading used (% a period) | ≤ 0.05 | 0.048 | 10 |
| smallest DAC step (LSB) | ≥ 0.1 | **−0.95**, 7 parts step back | 10 |
| largest DAC step (LSB) | | 2.82 | 4 |
| start-up from power-down (ns) | ≤ 100 | 4.47 | 18 |
| parts whose trim fails in some case | 0 | **7** | |
| parts | 20 | **19** | |
| oscillator periods | ≤ 3000 | **2967 printed, 3189 with seed 17** | |

The bench took its readings in one run a part, 173 readings over the 19 parts with 9 of them read again, and no part needed a run from power-down of its own. A part took 103 to 213 periods, and the parts that read nothing again 103 to 140. The nominal characterisation took 349 periods. The printed count of 2967 periods leaves out seed 17's run, because the bench counted a run's periods only for a part that finished. Its waveforms hold 223 periods up to the failure, so the bench as run took 3189 periods, 6% over the project row. The trial bench was then changed to count a failed part's run as well. The parts that read something again took 143 to 213 periods. The waits after the step up to code 255 and after leaving it (3.5 and 4.0 ns) cost about 30 periods a part and the first wait about 25, so a faster settling bias, which would shorten FIRST_SETTLE and these waits, is what would give the bench margin.

| part | bands picked | periods | readings (again) | spacing (ps) | duty (%) | worst drift (% a period) | start-up (ns) | smallest DAC step (LSB) | gm·I_cp·R over nominal | bandwidth where it locks (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 3 4 | 119 | 8 (0) | 3.94 | 2.25 | 0.011 | 0.57 | −0.50 | 1.151 | 3.52 to 4.48, 400 of 544 cases never lock |
| 2 | 0 1 2 | 127 | 8 (0) | 3.02 | 2.06 | 0.017 | 3.32 | 0.20 | 0.624 | 2.68 to 4.60 |
| 3 | 1 2 3 | 120 | 8 (0) | 3.20 | 2.58 | 0.025 | 2.92 | 0.76 | 1.467 | 5.24 to 9.04 |
| 4 | 0 1 2 | 164 | 10 (1) | 1.95 | 1.94 | 0.031 | 3.32 | −0.03 | 0.605 | 2.34 to 4.52 |
| 5 | 1 2 3 | 177 | 11 (2) | 3.53 | 2.26 | 0.036 | 4.12 | −0.23 | 1.480 | 6.07 to 8.29 |
| 6 | 2 3 4 | 130 | 9 (0) | 2.12 | 1.78 | 0.046 | 0.73 | 0.28 | 0.535 | 1.29 to 4.11, 16 of 920 never lock |
| 7 | 1 2 3 | 120 | 8 (0) | 2.54 | 2.18 | 0.028 | 2.69 | 0.71 | 1.289 | 5.25 to 8.92 |
| 8 | 2 3 4 | 103 | 7 (0) | 2.58 | 1.75 | 0.013 | 2.16 | 0.20 | 0.873 | 2.19 to 4.71, 158 of 770 never lock |
| 9 | 1 2 3 | 137 | 9 (0) | 1.43 | 1.70 | 0.013 | 3.10 | 0.58 | 0.802 | 3.11 to 5.77 |
| 10 | 0 1 2 | 143 | 11 (2) | 2.09 | 1.76 | 0.048 | 4.06 | −0.95 | 1.713 | 8.25 to 11.25 |
| 11 | 2 3 4 | 158 | 10 (1) | 2.54 | 2.38 | 0.021 | 2.00 | 0.18 | 0.498 | 1.48 to 4.01 |
| 12 | 0 1 | 112 | 8 (0) | 2.08 | 2.29 | 0.043 | 3.39 | 0.59 | 0.469 | 1.67 to 2.98 |
| 13 | 0 1 2 | 125 | 8 (0) | 3.33 | 2.36 | 0.042 | 3.85 | −0.69 | 0.969 | 4.38 to 6.53 |
| 14 | 2 3 4 | 130 | 9 (0) | 1.91 | 1.77 | 0.017 | 0.69 | 0.20 | 0.954 | 2.06 to 5.50, 116 of 812 never lock |
| 15 | 1 2 3 | 137 | 9 (0) | 2.21 | 2.36 | 0.045 | 4.04 | 0.60 | 1.276 | 5.14 to 7.31 |
| 16 | 2 3 4 | 105 | 7 (0) | 1.69 | 2.32 | 0.012 | 2.00 | 0.37 | 1.062 | 3.04 to 3.27, 469 of 475 never lock |
| 17 | failed | 223 | | | | | | | | |
| 18 | 1 2 3 4 | 213 | 13 (2) | 2.25 | 2.62 | 0.046 | 4.47 | −0.87 | 0.387 | 1.54 to 3.27 |
| 19 | 2 3 4 | 158 | 10 (1) | 2.48 | 1.40 | 0.016 | 1.70 | 0.61 | 0.831 | 1.63 to 5.37, 4 of 940 never lock |
| 20 | 1 2 3 4 | 140 | 10 (0) | 3.44 | 2.16 | 0.022 | 2.95 | −0.04 | 0.783 | 2.13 to 5.53, 3 of 981 never lock |

Over the cases that lock, the parts' bandwidth after trim spans 1.29 to 11.25 MHz.

| figure over the 19 parts | nominal | lowest | highest | rms from nominal |
|---|---|---|---|---|
| fixed feed into the tail at code 0 (µA) | −53.2 | −306.8 | 276.6 | 137.6 |
| ring's tail current at code 0 (µA) | 344.3 | 205.2 | 699.4 | 163.8 |
| transconductor's rest current (µA) | −14.9 | −259.1 | 307.8 | 132.0 |
| gm·I_cp·R over the DAC unit, over nominal | 1 | 0.387 | 1.713 | 37.7% |

The nominal part gives 77.18 for gm·I_cp·R over the DAC unit. The later gain trim must cover the spread in the last row.

A first run of the trial bench, before a part's rows were pooled, was stopped after eight parts had ended, because one of them, seed 6, failed on a table that fell with code, which the model refuses. Its readings were not kept, so the cause was not confirmed. The trial bench then pooled the rows where they fall, and seed 6 passed in the run above.

## Merged trial M2

The same bench ran at ss on the merged trial M2 (`python3 benches/mismatch.py --corner ss`, schematic), which holds every trial on commit 1faaeea: the trial cells RB-T2 of the ring and buffers (ring-buffer-matching.md), the trial DAC DACHELD-rvt (dac-matching.md), the trial cells FEED-2 of the tail feed (tail-feed-matching.md), the bias start-up of bias-startup-kick.md, the kit standard cells with their junction areas from one rule again, and this bench. It was stopped after its first 7 parts, because the trial could not land (dac-ff-operating-point.md). The nominal characterisation took 379 periods.

| seed | periods | readings | read again | worst spacing (ps) | worst duty (%) | worst drift (% a period) | DAC steps (LSB) | bandwidth after trim (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1 | 154 | 11 | 0 | 1.03 | 2.03 | 0.027 | 0.75 to 1.84 | 2.62 to 6.87 |
| 2 | 129 | 9 | 1 | 1.11 | 1.91 | 0.018 | 0.61 to 1.36 | 2.45 to 4.01 |
| 3 | 120 | 8 | 0 | 1.54 | 1.91 | 0.020 | 0.70 to 1.22 | 6.48 to 10.16 |
| 4 | 183 | 12 | 0 | 0.84 | 2.00 | 0.036 | 0.75 to 1.67 | 2.39 to 4.76 |
| 5 | 198 | 12 | 2 | 1.49 | 1.86 | 0.018 | 0.45 to 1.22 | 5.41 to 8.55 |
| 6 | 188 | 12 | 1 | 0.73 | 1.77 | 0.026 | 1.03 to 1.44 | 1.95 to 5.17 |
| 7 | 131 | 9 | 0 | 2.18 | 2.21 | 0.032 | 0.93 to 1.45 | 5.11 to 8.81 |

At a mean of 158 periods a part, the 20 parts and the nominal characterisation would take about 3540 periods against the 3000 of the project row mismatch_periods. The waits were those that run SETTLECAL-ss gave on the cells of commit 1faaeea with the bias before its start-up fix. A script to measure them again on the merged cells (benches/settle_waits.py, one oscillator run stepped through the codes with a drift table after each step) was written but did not run to its end, so the waits were not retuned.

## Earlier trial

A first settled bench, on the cells of commit 43c80ed, made a probe run (the nominal target band at codes 255, 128 and 0) and a release run from power-down for every part, and a run of its own from power-down for every reading that drifted and for ends read too far off. It waited 5.8 ns after the release, 2.0 ns after a code step (3.0 ns to code 0) and 0.4 ns after a band change. Its run MISMATCH2-ss took 4226 oscillator periods and 4746 CPU s, with 28 reruns and 6 further runs of about 30 periods each, and 10 of the reruns were the probe's code 128 reading after its code 255 reading. Its parts that needed no further run took 124 to 127 periods, and the nominal characterisation 349. Seed 17 failed there as well, because its bias holds a limit cycle (mismatch-seed17.md).

| figure, worst of the parts | limit | MISMATCH2-ss, 19 parts | MISMATCH-ss, 20 parts |
|---|---|---|---|
| adjacent-phase spacing error (ps) | ≤ 3 | **4.00** (seed 1), 6 parts over | **4.15** (seed 13), 12 parts over |
| duty cycle's distance from 50% (%) | ≤ 3 | 2.60 (seed 3) | 2.56 (seed 12) |
| drift of a reading (% a period) | ≤ 0.05 | 0.050 (seed 9) | not read |
| smallest DAC step (LSB) | ≥ 0.1 | **−0.95** (seed 10), 7 parts step back | **−0.89** (seed 10), 8 parts |
| largest DAC step (LSB) | | 2.82 (seed 4) | 2.82 |
| start-up from power-down (ns) | ≤ 100 | 2.75 (seed 13) | 2.81 (seed 10) |
| parts whose trim fails in some case | 0 | **7** | **11** |
| oscillator periods, CPU time (s) | ≤ 3000 | **4226**, 4746 | 1952, 2762 |

MISMATCH-ss read each part at its band nearest 4.0 GHz alone, 2.6 ns after the release. Over the cases that lock, the bandwidth after trim of MISMATCH2-ss spans 1.27 to 12.08 MHz.
