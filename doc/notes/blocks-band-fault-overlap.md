# Band bit fault not seen by the overlap row

The band_bits_swapped fault passed the band_overlap row twice. With bits 2 and 3 exchanged, the ss run gave a worst overlap of +3.8%, and with the capacitor values of bits 0 and 3 exchanged a run at ss gave +28%.

Two things hid it. The overlap was taken as band n+1's frequency at code 255 against band n's at code 0, which is the shared range only while band n+1 runs slower than band n. A band that runs out of order upwards gives a large positive figure. The second patch also moved the 20.4 fF capacitors onto the 2-fin switches of bit 0, whose on-resistance is comparable to the capacitor's reactance at 4 GHz, so bit 0 added far less than eight units.

The overlap is now the range that the two bands share, from the higher of their code-0 frequencies to the lower of their code-255 frequencies, which is the same figure for bands in order. The patch now exchanges the gate drives of the two bits' switches, so each capacitor keeps its own switch. Blocks runs of a patched copy gave −102% at tt, −144% at ss and −65% at ff, against +37% for the unpatched ring at tt.

The scrambled bands also broke the bench's window estimates, which extrapolate the period along the band number, and each group of bands was run again with longer windows. A patched run took 1520 to 1900 CPU s a corner against about 620. When the measured bands were out of order, the bench then sized a group's windows for the slowest band measured and, once the runs fixed every bank bit's share of the period, from those shares. A patched run at tt then needed no reruns and took 834 CPU s, against 811 for an unpatched run on the same loaded machine.

The groups are now sized from band 15 and a pilot run of band 0 (blocks-parallel-runs.md), which the patch leaves as they are, so the estimates no longer see the scrambled bands. A patched run at tt (build/blocks2/fault_tt, with the netlist CI-2 made from the patched tree) ran bands 7 to 4 and bands 3 to 0 again with windows from their own periods. It gave a worst overlap of −102.0% (−101.2% in CI-2) and took 612 s of wall time, 1105 CPU s and 782 periods, against 990 CPU s and 411 periods in CI-2. The bands that the patch speeds up had their windows sized for slower bands, so they needed no rerun, but they ran with fewer than 50 steps a cycle (45 for band 8 at code 255).
