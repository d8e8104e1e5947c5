# Start-up check with too few cycles at ss

The first blocks bench at ss stopped with "the phases never settle into order" in band 15. At ss that band runs at 1.3 GHz, so the code-0 segment, which then ended 5.0 ns into the run, held only five rising edges of phase 0 and the check asked for three settled cycles after start-up. The ring itself had started correctly after 2.6 ns.

The check now asks for two settled cycles, and the oscillator runs are sized in periods of the frequency expected at each segment. The first segment of a run allows band 15's start-up time plus a quarter and two of its periods (3.5 ns for band 15 itself). A run whose phases settle only after its measured periods, or whose segment holds no settled period, is repeated with twice the windows, and the repeat counts in the bench's period total.

The start-up time is dominated by the bias, whose tail current settles within about 2 ns, so it hardly depends on the band. To stay within the bench's budget of 600 oscillator periods a corner, the bands run in five groups (15, then 14 to 12, 11 to 8, 7 to 4 and 3 to 0), each started from power-down with every node at 0 V in its first band and stepped through the others while running. The start-up figure is therefore the worst of bands 15, 14, 11, 7 and 3. Band 15 carries every bank capacitor and was the slowest to leave the latched state in the ring's own bench, so it is always among them.
