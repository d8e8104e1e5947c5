# Gain trim against the local slope

The bandwidth rows were taken at 225, 250 and 275 MHz on the bands that the model thought the search could pick. Swept in 0.5 MHz steps with the bands that the logic really picks, the landed trim gave up to 8.6 MHz at ss, over the 8 MHz limit. Two things caused it. The transconductor's gain is fixed while the tail current grows with the code, so at a fixed pump code α falls about 2:1 along a band, and the trim saw only the chord between codes 16 and 240. Its pump bounds also truncated, which left α up to 11% low on one side of each step and pushed the centre up to compensate.

The trim now multiplies the count difference by an entry of a fixed slope table, the local tuning gain over the chord, picked by the start code in groups of eight codes (the start code itself is corrected by a second table, doc/notes/logic-start-code-offset.md). The pump code is the step nearest to the centre of the scaled difference, so each code serves a half step either side. The table is fitted once at tt by `python3 -m eldring.trim_fit`, which writes rtl/trim_tables.sv and eldring/trim_tables.py. For lock codes from 32 to 223 the ratio at the lock code stays within 2.4% rms of its entry at tt (0.89 to 1.11), 4.8% at ss and 3.5% at ff. Near the ends of the DAC, where the curve flattens fastest, it is worse. With the rounding centred, the trim centre falls from 90 to 78.

The range check now acts on the scaled difference. Its limits lie 1.12^7 either side of the centre, where pump code 7 or pump code 0 leaves the bandwidth at 250 MHz at 4 or 8 MHz, so the trim fails only a loop that no pump code can hold. The difference of 52 counts at the slow crossing with low passives is now inside the range at every start code below 200.

The model picks bands as rtl/band_search.sv does, with each window reading the floor of its count or one more, ties kept by the faster band, and the rows take the worst over every reference, every band so picked, the trim's four readings and the oscillator noise at half and at its whole budget share. On the sets in tests/cases the rows read 4.62 to 6.67 MHz at tt, 4.73 to 7.44 MHz at ss and 4.36 to 6.44 MHz at ff (build/model_head_tt, build/model_head_ss and build/model_head_ff, `python3 benches/blocks.py --corner tt --model tests/cases/model_tt.json` and likewise). Peaking reaches 1.55, 1.16 and 1.77 dB, all at half the noise, where the bang-bang gain is twice as strong.
