# Start-up check of a mismatched ring

The first run of the mismatch bench at ss (two seeds) never saw seed 1 start. Its probe on band 2 was read three times, each with twice the start-up allowance of the last, and each time the first segment reported that the phases never settle into order within the tolerance. The waveforms showed a ring that had started within about 0.4 ns and ran at 4.32 GHz, with a spacing error of 3.5 ps from phase 0 to phase 1 that stayed within 0.1 ps from cycle to cycle.

The start-up check is measure.start_time, which asks every adjacent spacing to lie within a tenth of the ideal spacing, 2.9 ps at that frequency. That is right for nominal devices, whose spacing error is below 1 ps, but a mismatched ring keeps spacing errors of its own that can exceed the tolerance, and then it never counts as started.

The bench now takes each phase's mean offset over the measured periods off its edges before it calls measure.start_time, so a ring counts as started once its edges repeat their own settled pattern within the same tolerance. The spacing row judges the pattern itself. A test case holds a ring with a 4.5 ps error on one phase, which starts under the new check and would not under the old one.

The failing run's folder was build/mismatch_ss_seeds2 of the first attempt, since replaced by the run after the fix.
