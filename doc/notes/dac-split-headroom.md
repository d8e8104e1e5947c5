# dac: split cell headroom and the carry step

The split cell's current passes through 16 common-gate slices, so its drain sits at the split node plus two switch drops, while a fully switched cell sees the tail plus one or two switch drops. In the first version the split node was 0.19 V above a 0.41 V slice bias, the split cell had 0.1 V across its source, and every carry from a code ending in 15 stepped by 4.7 LSB. The slice bias is now an lvt diode of 4 fins at 5 uA (0.27 V), which puts the split node at 0.545 V and the split cell drain at 0.58 V at tt with the tail at 0.45 V, against 0.47 to 0.49 V for a cell that is fully on. The carry steps at tt are now 1.7 to 3.1 LSB, and the largest ones are at codes 64, 128 and 192, where the finished cell moves to a path with one switch instead of two.

The step stays positive at every tail level, because the split cell can only give less than a full cell, so monotonicity holds. The rest of the error comes from drain-induced barrier lowering in the source, about 0.7% per 10 mV with 0.15 to 0.25 V across it, which longer devices (40 nm and 80 nm) do not reduce in this PDK. At ss (0.665 V) the same carries step by 2.6 to 5.8 LSB, because the sources there run with less than 0.15 V across them. Full scale falls by 14% at tt when the tail rises from 0.45 V to 0.58 V (274.7 uA to 236 uA at code 255), so the sources are not saturated at the top of the tail range.

The cell paths have since been made equal (dac-carry-step.md), so the split cell's higher drain no longer costs current, and the remaining effect of the supply is on the full scale. With the tail at 0.496 V the operating points at ss give steps of 0.82 to 1.03 LSB, and at the highest tail that the ring reaches at ss (0.547 V, band 0 at code 255) 0.90 to 1.16 LSB, with the full scale 21% lower (528 uA against 419 uA).
