# Band readings taken before the ring had settled

The blocks bench reads every band at codes 255, 128 and 0, each from the last two periods of a segment of one oscillator run. With the codes run 255, 128, 0 in one band and 0, 128, 255 in the next, two of every band's three readings were taken about 1.3 ns after a step of 127 or 128 codes. A run whose windows were sized differently changed the code-128 readings by up to 0.17%, so the band table depended on where each window fell.

## Settling after each kind of change

One oscillator run at tt (build/blocks2/settle, 37 ns, 238 CPU s) held each setting for 4 to 6 ns, and the frequency of every period of phase0 was compared with the setting's own settled value. From one period to the next the frequency scatters by about 0.015%, so the times below are those after which the period stays within 0.02% of the settled value, read through that scatter.

| change | 1 ns after | 2 ns after | within 0.02% after |
|---|---|---|---|
| code 255 to 128, band 7 | +0.26% | +0.05% | 2.3 ns |
| code 128 to 0, band 7 | +0.41% | +0.08% | 3.2 ns |
| code 0 to 128, band 6 | −0.16% | −0.05% | 2.7 ns |
| code 128 to 255, band 5 | −0.17% | −0.03% | 2.6 ns |
| band 7 to 6 at code 0 | +0.014% | settled | 1.0 ns |
| band 6 to 5 at code 128 | settled | settled | 0.8 ns |
| band 5 to 4 at code 255 | settled | settled | 0.3 ns |
| power-down release, band 7 at code 255 | +8.1% | +1.7% | 4.2 ns |

The tail voltage, the ring's current and the DAC's bias line (ib_dac) reach their new levels to within 0.02% about 1.5 ns after a code step, while the frequency is still about 0.1% away. The rest most likely follows the ring's swing, which a code step of 128 changes by about 90 mV: the nets behind the off bank switches float and couple to the phases through the bank capacitors, and they take a few nanoseconds to follow. Those nets were not probed. A band change at a fixed code moves the tail voltage by less than 0.2 mV, and the frequency settles within about 1 ns. The times of the power-down release are counted from the start of the run, and the 0.2 ns before the release are included.

## Segment plan

Each group now runs every one of its bands at code 255, then back through them at code 128, and again at code 0, so the code steps twice a group and every other segment follows a band change at a fixed code. Each group still starts from power-down at code 255 in its first band (15, 14, 11, 7 and 3), so the start-up figure is taken as before. The settling time ahead of a segment's measured periods is set by the change before it:

| change before the segment | settling time |
|---|---|
| band change at a fixed code (SETTLE) | 0.4 ns |
| code step to 128 (STEP_SETTLE) | 2.5 ns |
| code step to 0 (STEP_SETTLE_CODE0) | 3.5 ns |
| start-up, after the start-up allowance (STARTUP_SETTLE) | 1.0 ns |

The drift runs, which read one segment from power-down, take the same 1.0 ns after their start-up allowance.

A segment holds 3.1 periods of its lowest expected frequency after its settling time, and the reading is taken over its last two periods, so each reading starts about one period later than the settling time alone.

Note that the start-up time is measured against the period read in the first segment, so it can move with that reading. Band 11 at tt gave 2.11 ns instead of 1.83 ns, one period later, because its reading fell by 0.02% and an early period that had been just within the tolerance of a tenth of the phase spacing no longer was.

## Check

Group 7 to 4 was run again at tt with every settling time doubled and the same windows otherwise, and its twelve readings were compared with those of the blocks run. With 2.5 ns after the step to code 0 (run build/blocks2/tt2_check against build/blocks2/tt2), band 7 at code 0 differed by 0.024% and the other code-0 readings by 0.009 to 0.018%, while the eight readings at codes 255 and 128 agreed within 0.013%. The step to code 0 was therefore given 3.5 ns. With that (build/blocks2/tt3_check against build/blocks2/tt3), the twelve readings agreed within 0.013%, which is less than a tenth of the DAC's LSB in frequency (6.9 MHz at tt, 0.18% of band 7's code-128 frequency), and the start-up time was the same. The table gives the doubled run's readings against those of tt3.

| band | code 255 | code 128 | code 0 |
|---|---|---|---|
| 7 | −0.008% | +0.004% | 0.000% |
| 6 | +0.001% | +0.003% | −0.011% |
| 5 | −0.005% | −0.004% | +0.001% |
| 4 | −0.003% | −0.013% | −0.008% |

Against CI-2, whose readings followed the old order, the settled readings at tt differ by −0.65% to +0.41%. In CI-2 the code-128 readings of bands entered from code 0 were low by 0.20 to 0.28%, and those of bands entered from code 255 high by up to 0.44%.
