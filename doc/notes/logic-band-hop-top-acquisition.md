# Forced lock near the top of the DAC

band_hop_top forces the band one slower than the search would choose, at a reference that puts the lock code at 244, and expects a lock within 5 us. On the regenerated tt set it never locked. The gain trim starts the accumulator at 243, one code from the lock code, so the start code was not at fault.

## Cause

When the integral path was released the divider still lagged by 0.66 ns of a 3.55 ns period. Near the top of the DAC the ring gives only 2.4 MHz per LSB against 6.4 at mid code, and the proportional kick scales with the same local gain, so α was 0.044 against 0.13 at mid code and 16 settling cycles removed only half of the 1.27 ns left by the trim. Every decision in the 2^-1 gear was late, the code climbed half an LSB per period and reached 255 after 24 decisions, before the phase error turned. A code at an end in acquisition is a calibration failure, so the sequencer set cal_fail and stopped. The same 11 codes of room were enough on the provisional sets, whose tuning curve was steeper near the top.

The underlying limit is in the gain trim. The pump is chosen from the count difference between codes 16 and 240, which is the mean slope of the band, while the local slope falls steadily towards the top. The ratio of local to mean slope depends on the code and hardly on the band or corner:

| code | local slope over mean slope (tt, ss, ff sets, every band) |
|---|---|
| 128 | 0.85 to 0.94 |
| 208 | 0.56 to 0.70 |
| 224 | 0.42 to 0.59 |
| 240 | 0.26 to 0.45 |
| 252 | 0.13 to 0.33 |

Both paths slow down by this ratio, so the loop takes proportionally more periods to settle and to reverse, and its code excursion in LSB grows by the inverse of the ratio. The pump cannot make up for it, because its whole range is a factor of 2.1 and the trimmed code already sits near the middle of that range. Only a forced band (or a band hop) can put the lock code there, since the search keeps it within 7.6% of mid code, which is roughly codes 91 to 177 at tt.

Moving the forced lock code down does not give a robust case either. Before the fix a lock code of 236 locked in 2.38 us, but 227, 232 and 240 missed the 5 us limit without touching an end, because the first and second gears each timed out after 64 decisions without enough reversals and left 1 to 2 LSB of error for the 2^-10 tracking gear. Letting acquisition ride the end until its gear finished made the 244 case lock in 4.87 us, too close to the limit, and did not help at 227.

## Fix

The sequencer now schedules acquisition by the start code. When the start code lies in the top 32 codes, the proportional path settles for 64 cycles instead of 16, acquisition starts in the 2^-4 gear instead of the 2^-1 gear, and each gear may run 256 decisions instead of 64 before it gives way (it still ends on 4 reversals). The pump choice and start code are unchanged, so eldring/model.py's trim rules still match the RTL. Start codes below 224 run exactly as before, which covers every lock after a band search.

## Results

The logic bench passes all 25 cases with a reset test of 0 unknown outputs. band_hop_top locks in 2.99 us, hops at code 255 and relocks after the hop in 2.47 us. Every other case gives the same figures as before the change, and eldring.logic_sim.lock_times on the tests/cases sets gives the same times as before at tt, ss and ff (worst 3.74, 3.59 and 3.89 us over 225, 250 and 275 MHz and four divider phases). The accumulator_sign fault, applied to a copy of the tree, still fails 22 of 25 cases.

The same case was also run outside the bench with other forced lock codes, which gave these forced lock times (us):

| set | 227 | 232 | 236 | 240 | 244 | 248 | 250 |
|---|---|---|---|---|---|---|---|
| tt | 2.74 | 2.41 | 2.82 | 2.42 | 2.99 | 3.70 | 4.54 |
| ss | 3.97 | | 2.57 | | 3.60 | | 4.35 |
| ff | 3.33 | | 2.37 | | 2.96 | | 2.63 |

Before the change, 227, 232, 240, 248 and 250 at tt, 244 and 250 at ss, and 227 and 250 at ff did not lock within 5 us. A lock code of 250 leaves about 0.5 us of margin, because its start code is 7 LSB low (one count of the trim spans several codes where the curve is this flat) and the 2^-7 gear runs 244 of its 256 decisions.

With five other divider start phases and noise seeds (2 to 6) at each set, the forced lock at 244 took 2.21 to 2.99 us at tt, 2.48 to 4.41 us at ss and 2.41 to 3.04 us at ff, where the unchanged logic locked within 5 us in 3 of the 15 runs.
