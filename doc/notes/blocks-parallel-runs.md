# Blocks bench runs side by side

The blocks bench holds one simulation slot for its whole run and runs independent decks on further slots while they are free (eldring/slots.py). The resistor, the BBPD sweeps and the PFD bench need no tail voltage, so they run beside band 15's oscillator run. Once the bias operating point has given the DAC's reference line, the DAC table, the transconductor and the pump run side by side, and the DAC table itself is split into four decks of 64 codes. The two drift runs and, away from tt, the typical corner's decks then run side by side as well. Results are taken in item order and the period total is summed in a fixed order, so the figures do not depend on which slots were free. Progress lines appear in the order in which the runs finish, and each names its run.

## DAC table

Every operating point of the DAC table took about 170 Newton iterations (0.44 CPU s at tt). ngspice first tried a direct iteration from its junction guesses, which used up its 100 iterations at every code tried, and then converged by source stepping in about 70. With `noopiter` the deck goes straight to source stepping, and the first 32 codes took 5.0 CPU s instead of 14.1. The whole table at the tt run's tail voltage matched the old table to the six printed digits at 254 of 256 codes and by 1e-10 A at the other two, with the same LSB and the same largest and smallest step. At ff, 15 codes moved by up to 43 nA (0.012 LSB), which is within the spread of the old options themselves. With those, code 58 read 173.188 uA in the whole table and 173.198 uA as the first point of a short deck. With `noopiter`, eight of those codes gave the same values in a short deck as in the whole table, so a code's value does not depend on the codes run before it, and the table can be split over decks. KLU gave no further gain. A DC sweep of the code, with the bits driven from one swept source through behavioural sources, did not converge at code 1 even with 400 iterations and source stepping, so it was not pursued.

## Groups of bands

Band 15 runs first, beside a pilot run of band 0 at code 255 (3.7 ns from power-down) and the decks that need no tail voltage. The other four groups are sized from those two runs alone, with the period taken as linear in the band number, so they run side by side. Each of them allows band 15's start-up time plus a quarter and two of its periods for its own start-up. A group whose windows turn out too short is run again on its own with windows from its own periods. The pilot run takes the 3 ps step limit, which gives band 0 between 31 (ff) and 57 (ss) steps a cycle, because its frequency is not known beforehand. No figure is read from it.

The groups used to run one after another, each sized from the bands already run and allowed the longest start-up seen so far. A first attempt at the plan above, with the segments as they then were, took 448 s of wall time at tt instead of 754 s, but its figures moved. The code-128 readings changed by up to 0.17% (band 7 from 3.9193 to 3.9125 GHz), the tail voltage from 0.50184 to 0.50136 V, the lock code from 140.84 to 141.89, and the model gave 9 cases instead of 12, a highest bandwidth of 6.73 MHz instead of 6.89 MHz and a lock time of 3.46 us instead of 3.74 us. The readings after a code step had not settled, so each depended on where its window fell. With the segment order and settling times of blocks-band-settling.md the readings no longer depend on the windows, and the plan was taken up again.

## Runs

Every run below used the segment plan of that time and the header and cell netlist that run CI-2 had for its corner, and the fault run was made in a copy of the tree with tests/faults/band_bits_swapped.patch applied. The machine was shared with other runs, and the same 32-code DAC deck took 5.0 CPU s at the start of these runs and 8.3 CPU s near their end, so CPU times are comparable only within a run.

| run | folder | wall (s) | CPU (s) | figures against CI-2 |
|---|---|---|---|---|
| tt, before | build/blocks/before_tt | 754 | 752 | the same |
| tt, groups side by side | build/blocks/after_tt | 448 | 866 | moved, as above |
| tt | build/blocks/after2_tt | 752 | 849 | the same |
| ss | build/blocks/after_ss | 858 | 961 | the same |
| ss, band bits swapped | build/blocks/fault_ss | 955 | 1052 | the same, except the smallest DAC step (0.831571 against 0.831576 LSB) |
| ff | build/blocks/after_ff | 635 | 687 | the same, except the smallest DAC step (0.964099 against 0.962484 LSB), the lowest model bandwidth (5.32274 against 5.32377 MHz) and the model's sigma (3.13722 against 3.13203 ps) |

"The same" covers every printed figure except the bench's own CPU time. The differences at ss with the fault and at ff come from the DAC table alone, and the ff run repeated CI-2's time-step collapse and rerun of bands 11 to 8. The fault run gave a worst overlap of −143.4%, as in CI-2, and needed no rerun. In the tt run the decks after the bands took 76 s of wall time against 216 s before, while its band runs took 660 s against about 540 s, because the machine was busier. The five band groups, then run in series, set the bench's wall time.

## Runs with settled readings

The runs below used the same headers and cell netlists, and the fault run used the netlist that CI-2 made from the patched tree. Only one blocks bench ran at a time, beside other benches on the machine. The settling times of the first two tt runs are those before the values of blocks-band-settling.md were reached: 0.5 ns after a band change, 0.5 ns after start-up and 2.5 ns after both code steps in build/blocks2/tt, and 0.4, 1.0 and 2.5 ns in build/blocks2/tt2.

| run | folder | wall (s) | CPU (s) | periods |
|---|---|---|---|---|
| settling of band 7 to 4 | build/blocks2/settle | 239 | 238 | |
| tt, earlier settling times | build/blocks2/tt | 418 | 747 | 478.3 |
| tt, earlier settling times | build/blocks2/tt2 | 484 | 910 | 478.7 |
| group 7 to 4 of tt2, settling doubled | build/blocks2/tt2_check | 209 | 209 | 135.4 |
| tt | build/blocks2/tt3 | 404 | 816 | 491.0 |
| group 7 to 4 of tt3, settling doubled | build/blocks2/tt3_check | 159 | 160 | 131.3 |
| ss | build/blocks2/ss | 502 | 986 | 423.8 |
| ff | build/blocks2/ff | 434 | 859 | 583.3 |

The rows with a limit, from the runs tt3, ss and ff, against CI-2:

| figure | limit | tt | tt, CI-2 | ss | ss, CI-2 | ff | ff, CI-2 |
|---|---|---|---|---|---|---|---|
| osc_low_ghz | ≤ 3.6 | 1.73005 | 1.73165 | 1.23646 | 1.24127 | 2.58143 | 2.58179 |
| osc_high_ghz | ≥ 4.4 | 8.17926 | 8.14608 | 5.79581 | 5.77694 | 10.6871 | 10.6475 |
| band_overlap_pct | ≥ 3 | 37.2426 | 37.1361 | 22.3401 | 22.215 | 42.3268 | 42.2509 |
| band_spacing_error_ps | ≤ 3 | 0.388072 | 0.967665 | 0.537108 | 1.43109 | 0.322255 | 0.444326 |
| startup_ns | ≤ 100 | 2.11182 | 2.09554 | 2.48161 | 2.43305 | 1.5473 | 1.44564 |
| reach_margin_pct | ≥ 0 | 6.48201 | 6.23092 | −2.13475 | −2.3052 | 10.8533 | 10.8493 |
| dac_max_step_lsb | ≤ 1.3 | 1.0591 | 1.05837 | 1.03808 | 1.03926 | 1.06672 | 1.06691 |
| tracking_vs_tt_pct | ±5 | 0 | 0 | 12.7554 | 12.8615 | −1.61385 | −1.60801 |
| oscillator_periods | ≤ 600 | 491.031 | 366.119 | 423.847 | 326.92 | 583.277 | 440.286 |
| model_lock_time_us | ≤ 5 | 3.74407 | 3.74407 | 3.63741 | 3.58853 | 3.78407 | 3.89072 |
| model_bandwidth_min_mhz | ≥ 4 | 4.82773 | 4.73156 | 4.65558 | 4.61634 | 5.35561 | 5.32377 |
| model_bandwidth_max_mhz | ≤ 8 | 6.74316 | 6.88999 | 5.96845 | 5.8686 | 6.71585 | 6.70273 |
| model_peaking_db | ≤ 1 | 0.903314 | 0.91413 | 0.705211 | 0.737834 | 0.862684 | 0.840119 |
| model_drift_lock_held | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The settled readings move the lock code at tt from 140.84 to 142.99, at ss from 162.95 to 165.06 and at ff from 118.82 to 118.26, and the DAC's step near the target band by up to 0.6%. The spacing error falls at every corner, because the worst spacing was read in segments that had not settled. The ss rows for reach and tracking still miss by about as much as before. The start-up time of band 14 at ff moved by one period, as band 11's did at tt (blocks-band-settling.md).

The pilot run and the longer settling cost 125 more periods at tt, 97 at ss and 143 at ff. At ff the bench uses 583 of its 600 periods, so a time-step collapse in one of its runs, whose simulated time counts, can take it over the limit. None of these runs collapsed. In run tt3 the band runs took 351 s of wall time, against about 540 s in series. Band 15 with the pilot took 70 s of it and the band-3 group, which holds the most periods at the finest step, 281 s.
