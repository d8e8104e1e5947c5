# Blocks bench runs side by side

The blocks bench holds one simulation slot for its whole run and runs independent decks on further slots while they are free (eldring/slots.py). The resistor, the BBPD sweeps and the PFD bench need no tail voltage, so they run beside band 15's oscillator run. Once the bias operating point has given the DAC's reference line, the DAC table, the transconductor and the pump run side by side, and the DAC table itself is split into four decks of 64 codes. The two drift runs and, away from tt, the typical corner's decks then run side by side as well. Results are taken in item order and the period total is summed in a fixed order, so the figures do not depend on which slots were free. Progress lines appear in the order in which the runs finish, and each names its run.

## DAC table

Every operating point of the DAC table took about 170 Newton iterations (0.44 CPU s at tt). ngspice first tried a direct iteration from its junction guesses, which used up its 100 iterations at every code tried, and then converged by source stepping in about 70. With `noopiter` the deck goes straight to source stepping, and the first 32 codes took 5.0 CPU s instead of 14.1. The whole table at the tt run's tail voltage matched the old table to the six printed digits at 254 of 256 codes and by 1e-10 A at the other two, with the same LSB and the same largest and smallest step. At ff, 15 codes moved by up to 43 nA (0.012 LSB), which is within the spread of the old options themselves. With those, code 58 read 173.188 uA in the whole table and 173.198 uA as the first point of a short deck. With `noopiter`, eight of those codes gave the same values in a short deck as in the whole table, so a code's value does not depend on the codes run before it, and the table can be split over decks. KLU gave no further gain. A DC sweep of the code, with the bits driven from one swept source through behavioural sources, did not converge at code 1 even with 400 iterations and source stepping, so it was not pursued.

## Groups of bands

The five groups of bands still run one after another. Each group's windows are sized from the bands already run and its start-up allowance from their start-up times, so a group cannot start before the one ahead of it has ended without changing its windows.

One attempt ran band 15 together with a pilot run of band 0 at code 255 (3.7 ns from power-down, 23 CPU s and 30 periods at tt), and then sized the other four groups from those two runs, with the period taken as linear in the band number, so that all four could run side by side. At tt, with three slots free, the bench took 448 s of wall time instead of 754 s, but its figures moved. The code-128 readings changed by up to 0.17% (band 7 from 3.9193 to 3.9125 GHz), the tail voltage from 0.50184 to 0.50136 V, the lock code from 140.84 to 141.89, and the model gave 9 cases instead of 12, a highest bandwidth of 6.73 MHz instead of 6.89 MHz and a lock time of 3.46 us instead of 3.74 us. The code-128 segments are read about 1.3 ns after a step of 127 codes, while the ring's frequency is still settling by 0.1 to 0.3% from one period to the next, so a reading depends on where its segment's window falls. That attempt was therefore dropped.

## Runs

Every run below used the header and cell netlist that run CI-2 had for its corner, and the fault run was made in a copy of the tree with tests/faults/band_bits_swapped.patch applied. The machine was shared with other runs, and the same 32-code DAC deck took 5.0 CPU s at the start of these runs and 8.3 CPU s near their end, so CPU times are comparable only within a run.

| run | folder | wall (s) | CPU (s) | figures against CI-2 |
|---|---|---|---|---|
| tt, before | build/blocks/before_tt | 754 | 752 | the same |
| tt, groups side by side | build/blocks/after_tt | 448 | 866 | moved, as above |
| tt | build/blocks/after2_tt | 752 | 849 | the same |
| ss | build/blocks/after_ss | 858 | 961 | the same |
| ss, band bits swapped | build/blocks/fault_ss | 955 | 1052 | the same, except the smallest DAC step (0.831571 against 0.831576 LSB) |
| ff | build/blocks/after_ff | 635 | 687 | the same, except the smallest DAC step (0.964099 against 0.962484 LSB), the lowest model bandwidth (5.32274 against 5.32377 MHz) and the model's sigma (3.13722 against 3.13203 ps) |

"The same" covers every printed figure except the bench's own CPU time. The differences at ss with the fault and at ff come from the DAC table alone, and the ff run repeated CI-2's time-step collapse and rerun of bands 11 to 8. The fault run gave a worst overlap of −143.4%, as in CI-2, and needed no rerun. In the tt run the decks after the bands took 76 s of wall time against 216 s before, while its band runs took 660 s against about 540 s, because the machine was busier. The five band groups in series set the bench's wall time.
