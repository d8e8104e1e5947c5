# Settled mismatch bench, a trial

This bench was written as a replacement for benches/mismatch.py of commit 43c80ed and ran once at ss, but it is not in the repository, because it took 4226 oscillator periods against the 3000 that the project row mismatch_periods allows and failed seed 17 (matching-integration.md). It is described here precisely enough to build again. Like the landed bench it draws 20 seeded parts at ss with a threshold offset of 12 mV sigma on every device instance of the core's cells (eldring/mismatch.py), and measures each part's ring, phase buffers and tail feeds on the transistors. The loop model then runs on each part's own measurements for the bandwidth after trim. The bench starts with its own nominal characterisation, which is the blocks bench's band runs and DC decks at the corner.

## Runs of a part

Each part takes three kinds of oscillator run, every one from power-down with every node at 0 V.

| run | segments | read for |
|---|---|---|
| probe | the nominal target band at codes 255, 128 and 0 | the part's own row on that band, the tail voltage at code 128 for the DC decks, the ring's current at code 0 |
| release | the band and code nearest 4.0 GHz, then every end of the coverage not read yet, from the highest code down | start-up from the first segment, spacing and duty from the others |
| ends | any end of the coverage that the release run read too far off, from the highest code down | spacing and duty |

The DC decks between the probe and the release run give the part's DAC table, bias point, transconductor gain and rest current and pump currents at the probe's tail voltage.

## Settled readings

The bias's start-up overshoots and takes about 6 ns to settle at ss (mismatch-tail-settling.md), so the first segment that is read in a run waits 5.8 ns after the release of power-down. After a code step the next reading waits 2.0 ns, or 3.0 ns when the step is to code 0, and after a band change at a fixed code 0.4 ns. Each segment is read over its last two periods.

Every reading carries its drift, which is the change of the period from one period to the next over those two periods, fitted for each of the eight phases and averaged (a least-squares slope of the period against its index, over each phase, which the trial added to eldring/measure.py). A reading whose drift exceeds 0.05% a period is not used. That segment runs again in a run of its own from power-down with twice its settling, and a segment that still drifts after the third run fails the part. A failed part leaves every row of the bench unprinted and the bench exits with an error. The release segment is read for its start-up alone, so its drift is printed but not judged.

## Coverage

The spacing and duty rows hold over every band that the logic's search can pick in the part and every code of that band inside 3.6 to 4.4 GHz. The bands are the model's own choice (the band search of eldring/model.py applied to the part's table, floor and floor+1 of every count) over the reference sweep of 225 to 275 MHz in steps of 0.5 MHz, on the part's table. For each such band the bench reads the lowest and highest codes whose frequency lies inside the range, code 0 and code 255 included where they do.

The part's table is first estimated from the probe's row and the nominal table, and the release run reads the ends that the estimate gives. The table is then rebuilt through every reading of the part, and the bands and ends are found again. An end at code 0 or 255 must have been read at that code, and any other end must have a reading of its band within 1.5% of the range's own end (3.6 or 4.4 GHz). The ends that are not met are read in one further run, and a part whose ends are still not met after it fails. The spacing and duty of a part are the worst over every reading of one of its bands that lies inside the range widened by the same 1.5%.

## Printed figures

Beside the rows, the bench prints for the nominal part and each sample the fixed feed into the tail at code 0 (the DAC at code 0 and the transconductor with vctl at vmid, from characterise.bias_point), the ring's tail current at code 0 from the probe, the transconductor's rest current, and gm·I_cp·R over the DAC unit with its ratio to the nominal part's. Over the parts it prints the rms distance of each from the nominal value and their range, the worst drift of any reading, and under each part its coverage and every reading with its frequency, spacing, duty and drift.

The bench's oscillator periods count every run, reruns and the nominal characterisation included (project row mismatch_periods, at most 3000).

## Start-up check of a mismatched ring

measure.start_time asks every adjacent spacing to lie within a tenth of the ideal spacing. A mismatched ring keeps spacing errors of its own that can exceed that tolerance (seed 1 of the first run at ss held 3.5 ps from phase 0 to phase 1 at 4.32 GHz, against 2.9 ps allowed), and then it never counts as started. The bench therefore takes each phase's mean offset over the measured periods off its edges before it calls measure.start_time, so a ring counts as started once its edges repeat their own settled pattern within the same tolerance. The spacing row judges the pattern itself.

## Results

Run MISMATCH2-ss (the trial bench described here, on the cells of commit 43c80ed, seeds 1 to 20, ss, schematic, bandwidth from the model on each part's measurements) ran to its end. Seed 17 failed, because its probe's code 255 reading still drifted 0.397% a period after its third run, so the bench left its rows unprinted and exited with an error. The figures below are the worst of the other 19 parts from the bench's own table, against run MISMATCH-ss, which read each part at its band nearest 4.0 GHz alone, 2.6 ns after the release.

| figure, worst of the parts | limit | MISMATCH2-ss, 19 parts | MISMATCH-ss, 20 parts |
|---|---|---|---|
| adjacent-phase spacing error (ps) | ≤ 3 | **4.00** (seed 1), 6 parts over | **4.15** (seed 13), 12 parts over |
| duty cycle's distance from 50% (%) | ≤ 3 | 2.60 (seed 3) | 2.56 (seed 12) |
| drift of a reading (% a period) | ≤ 0.05 | 0.050 (seed 9) | not read |
| smallest DAC step (LSB) | ≥ 0.1 | **−0.95** (seed 10), 7 parts step back | **−0.89** (seed 10), 8 parts |
| largest DAC step (LSB) | | 2.82 (seed 4) | 2.82 |
| start-up from power-down (ns) | ≤ 100 | 2.75 (seed 13) | 2.81 (seed 10) |
| parts whose trim fails in some case | 0 | **7** | **11** |
| parts | 20 | **19** | 20 |
| oscillator periods, CPU time (s) | ≤ 3000 | **4226**, 4746 | 1952, 2762 |

Each part covered three or four bands, with 143 readings inside the range over the 19 parts. Over the cases that lock, the parts' bandwidth after trim spans 1.27 to 12.08 MHz.

| figure over the 19 parts | nominal | lowest | highest | rms from nominal |
|---|---|---|---|---|
| fixed feed into the tail at code 0 (µA) | −53.2 | −306.8 | 275.5 | 137.4 |
| ring's tail current at code 0 (µA) | 344.3 | 205.2 | 699.4 | 163.7 |
| transconductor's rest current (µA) | −14.9 | −259.1 | 306.6 | 131.8 |
| gm·I_cp·R over the DAC unit, over nominal | 1 | 0.387 | 1.713 | 37.7% |

The nominal part gives 77.18 for gm·I_cp·R over the DAC unit. The later gain trim must cover the spread in the last row.

The bench does not fit its 3000 periods. A part took 124 to 338 periods. The run made 28 reruns of drifting segments and 6 further runs for ends read too far off, each a run of its own from power-down of about 30 periods, and 10 of the reruns were the probe's code 128 reading after its code 255 reading. At code 255 the DAC's cells have too little headroom to follow their reference line, which is still moving about 8 ns after the release (mismatch-tail-settling.md), so the reading at 255 passes and the line's remaining error shows at code 128. The parts that needed no further run took 124 to 127 periods, which for 20 parts and the nominal characterisation's 349 would be about 2900. A faster settling bias, a probe that starts at code 128, the blocks bench's 2.5 ns after a code step, or one run for the probe and the release together would each lower the count. None of these has been run.
