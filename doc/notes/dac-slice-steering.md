# dac: slice steering

With equal cell paths in place, the carry step at ss was still 1.36 LSB and the step from code 16n+3 to 16n+4 was 0.73 LSB. At the 0.665 V supply the sixteen common-gate slices have only 50 to 60 mV across them and run near triode, so each takes its share of the split current according to its drain voltage. The old tree sent slices 0 to 2 to the tail through one 4-fin switch, the others through a 4-fin switch and an 8-fin group switch carrying up to four slices, and slice 15 straight into the dump. Slice 15 took 36% more current than the average slice.

Each slice now has exactly one 4-fin switch to the tail and one to the dump, slice 15 included (its dump switch is held on). The switch gates come from a thermometer decode of code[3:0] (high_j is code[3:0] > j), built from the existing two-bit decodes with one AOI21, NOR2 or NAND2 and an inverter a slice. The steps inside a group of 16 codes went from 0.73 to 1.15 LSB to 0.95 to 1.07 LSB at ss.
