# Time-step collapse in the whole-core runs

The first whole-core transient with a 5 ps maximum step stopped with "timestep too small" 7 ps after the first reference edge, where the reference buffer switches and the d_cosim accumulator's input bridge sees ref_clk cross. The oscillator deck of the blocks bench stopped the same way about 0.5 ns after the ring started, with the band-bit net named as the trouble node. Neither is a circuit failure, since the same decks run through at a 2 to 4 ps maximum step.

The cause was not isolated. The band nets couple to the floating capacitor-bank nets of the off switches, which swing below ground as the ring starts, and the kit inverters that drive them carry very small parasitic capacitances behind their own resistors.

The decks now use a 3 ps maximum step, the accumulator's analog-to-digital bridge has a 5 ps delay instead of 2 ps, and a run that still collapses is repeated once at half the step. The log keeps both runs.
