# Time-step collapse in the whole-core runs

The first whole-core transient with a 5 ps maximum step stopped with "timestep too small" 7 ps after the first reference edge, where the reference buffer switches and the d_cosim accumulator's input bridge sees ref_clk cross. The oscillator deck of the blocks bench stopped the same way about 0.5 ns after the ring started, with the band-bit net named as the trouble node. Neither is a circuit failure, since the same decks run through at a 2 to 4 ps maximum step.

The cause was not isolated. The band nets couple to the floating capacitor-bank nets of the off switches, which swing below ground as the ring starts, and the kit inverters that drive them carry very small parasitic capacitances behind their own resistors.

The decks now use a 3 ps maximum step, the accumulator's analog-to-digital bridge has a 5 ps delay instead of 2 ps, and a run that still collapses is repeated once at a finer step. The log keeps both runs.

The transistor run of the two-run scheme at tt collapsed at 3 ps 36.05 ns into the run, just ahead of the first delayed reference edge, naming an internal node of the kit NAND gate in the charge pump's code logic. Adding 1 aF from every node to ground (ngspice's cshunt option) moved the trouble node to ref_clk but not the time, so the option is not used. The settling run at ff collapsed at 3 ps on the first reference edge and again at 2 ps 131 ns into the run. A collapsed run is now repeated at 5/6 and then at 2/3 of its step (2.5 ps, then 2 ps, after 3 ps) instead of once at half, since a loop run costs about 1.5 times as much at 2 ps and twice as much at 1.5 ps, and a collapse at one step says little about a nearby one.
