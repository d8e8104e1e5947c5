# Band bit fault not seen by the overlap row

The band_bits_swapped fault passed the band_overlap row twice. With bits 2 and 3 exchanged, the ss run gave a worst overlap of +3.8%, and with the capacitor values of bits 0 and 3 exchanged a run at ss gave +28%.

Two things hid it. The overlap was taken as band n+1's frequency at code 255 against band n's at code 0, which is the shared range only while band n+1 runs slower than band n. A band that runs out of order upwards gives a large positive figure. The second patch also moved the 20.4 fF capacitors onto the 2-fin switches of bit 0, whose on-resistance is comparable to the capacitor's reactance at 4 GHz, so bit 0 added far less than eight units.

The overlap is now the range that the two bands share, from the higher of their code-0 frequencies to the lower of their code-255 frequencies, which is the same figure for bands in order. The patch now exchanges the gate drives of the two bits' switches, so each capacitor keeps its own switch. Blocks runs of a patched copy gave −102% at tt, −144% at ss and −65% at ff, against +37% for the unpatched ring at tt.

The scrambled bands also broke the bench's window estimates, which extrapolate the period along the band number, and each group of bands was run again with longer windows. A patched run took 1520 to 1900 CPU s a corner against about 620. When the measured bands were out of order, the bench then sized a group's windows for the slowest band measured and, once the runs fixed every bank bit's share of the period, from those shares. A patched run at tt then needed no reruns and took 834 CPU s, against 811 for an unpatched run on the same loaded machine.

The groups are now sized from band 15 and a pilot run of band 0 (blocks-parallel-runs.md), which the patch leaves as they are, so the estimates no longer see the scrambled bands. A patched run at tt (build/blocks2/fault_tt, with the netlist CI-2 made from the patched tree) ran bands 7 to 4 and bands 3 to 0 again with windows from their own periods. It gave a worst overlap of −102.0% (−101.2% in CI-2) and took 612 s of wall time, 1105 CPU s and 782 periods, against 990 CPU s and 411 periods in CI-2. The bands that the patch speeds up had their windows sized for slower bands, so they needed no rerun, but they ran with fewer than 50 steps a cycle (45 for band 8 at code 255).

## Only the short segments run again

A group with one segment too short to read used to run again whole, with every window resized and the start-up allowance doubled, so a patched run paid for groups 7 to 4 and 3 to 0 twice. Each segment is read from its own last periods after its own settling time, so the segments that fit do not depend on the short ones. The bench now keeps their readings and runs only the short segments again, in group order and from power-down, in a run of their own. Each is sized from the last two edges it gave, with 85% of that frequency for its window and 115% for its time step, and one that gave fewer than two edges is sized for band 15 at its code. The allowance is doubled only when the phases settled late or when that run's first segment gave fewer than two edges. The group's start-up time is taken from the run whose first segment is the group's first. A run in which every segment fits goes as before, so an unpatched run keeps its decks, windows, periods and figures.

The runs below were made at tt after the junction areas were added, one blocks bench at a time on a machine loaded by other benches (load about 7.5 throughout). The patched runs used a copy of the tree with tests/faults/band_bits_swapped.patch applied, taken again for the ring with junction areas.

| run | folder | wall (s) | CPU (s) | periods | band_overlap_pct |
|---|---|---|---|---|---|
| unpatched, whole groups again | build/runs/plain_base_j | 664 | 1085 | 465.155 | 41.2867 |
| unpatched, short segments again | build/runs/plain_new_j | 638 | 1116 | 465.155 | 41.2867 |
| patched, whole groups again | build/runs/fault_base_j | 867 | 1505 | 739.076 | −73.0708 |
| patched, short segments again | build/runs/fault_new_j | 728 | 1226 | 597.153 | −73.033 |

The two unpatched runs printed the same value of every figure except the bench's own CPU time, wrote the same characterisation record apart from that figure, and ran the same oscillator decks apart from the tree's path. In the patched run, 4 of the 12 segments of group 7 to 4 and 5 of group 3 to 0 ran again, in runs of 17.0 and 17.8 ns at a 3 ps step, where the whole groups had run again for 32.6 ns at 3 ps and 29.2 ns at 2.5 ps. The patched run now takes 10% more CPU time than the unpatched one, against 39% before. Its period count holds each short segment at its highest expected frequency, so it overstates the periods simulated. A pair of runs before the junction areas, build/runs/fault_base_tt and build/runs/fault_new_tt, took 1286 and 941 CPU s. After the wider model rows were taken in, an unpatched and a patched run (build/runs/plain_new_m and build/runs/fault_new_m) gave the same band readings and block figures as the runs above and took 1046 and 1244 CPU s.

With the bands out of order, a band change at a fixed code can be a step of several bank units, while the 0.4 ns settling time was set for steps of one unit. Band 5 at code 0, entered from band 6 (six units to twelve under the patch), read 1.8743 GHz in the group's first run against 1.8814 GHz when the whole group ran again with longer windows, and its spacing error was 2.17 ps against 0.78 ps. Groups 14 to 12 and 11 to 8 never ran again, so they carry the same kind of error before and after this change. The overlap figure catches the fault by a wide margin either way. A settling time taken from the measured frequency step, or a check that the two measured periods agree, would make those readings exact.
