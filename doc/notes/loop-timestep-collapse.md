# Time-step collapse in the whole-core runs

The first whole-core transient with a 5 ps maximum step stopped with "timestep too small" 7 ps after the first reference edge, where the reference buffer switches and the d_cosim accumulator's input bridge sees ref_clk cross. The oscillator deck of the blocks bench stopped the same way about 0.5 ns after the ring started, with the band-bit net named as the trouble node. Neither is a circuit failure, since the same decks run through at a 2 to 4 ps maximum step.

The cause was not isolated. The band nets couple to the floating capacitor-bank nets of the off switches, which swing below ground as the ring starts, and the kit inverters that drive them carry very small parasitic capacitances behind their own resistors.

The decks now use a 3 ps maximum step, the accumulator's analog-to-digital bridge has a 5 ps delay instead of 2 ps, and a run that still collapses is repeated once at a finer step. The log keeps both runs.

The transistor run of the two-run scheme at tt collapsed at 3 ps 36.05 ns into the run, just ahead of the first delayed reference edge, naming an internal node of the kit NAND gate in the charge pump's code logic. Adding 1 aF from every node to ground (ngspice's cshunt option) moved the trouble node to ref_clk but not the time, so the option is not used. The settling run at ff collapsed at 3 ps on the first reference edge and again at 2 ps 131 ns into the run. A collapsed run is now repeated at 5/6 and then at 2/3 of its step (2.5 ps, then 2 ps, after 3 ps) instead of once at half, since a loop run costs about 1.5 times as much at 2 ps and twice as much at 1.5 ps, and a collapse at one step says little about a nearby one.

At ff both loop runs collapse at 3 ps on their first reference edge, 4.5 ps after the end of the reference source's ramp, where ref_clk crosses mid-supply. Short runs of the ff settling deck to 3.3 ns were used to look for a setting that passes it. It still collapsed, within 15 ps of the same point, with the divider's phase moved, the reference 0.1 ns later, a 40 ps first ramp, an extra PWL point after the ramp, the pump enabled before the edge, the adc_bridge delay at 4 ps or its threshold at 0.45 or 0.55 of vdd, the dac_bridge edges at 5 ps, a 2.9 or 3.1 ps maximum step, 0.5 or 3 ps print step, itl4 of 40, xmu of 0.45, gear integration, gmin of 1e-10, rshunt of 1 GΩ and the sparse solver. It also collapsed with the accumulator replaced by fixed code sources, so the cause lies in the transistor blocks and not in d_cosim. The singular-matrix warnings just before it name a different node in each case. At 2.5 ps the settling run passes the edge.

A collapsed run is now first repeated at its own maximum step, held finer only over short windows: 2.5 ps breakpoints (5/6 of the step) on a dummy PWL source over −10 to +40 ps around every rising reference edge, and over −50 to +100 ps around the point of the collapse. Only then does the step itself come down. The ff settling deck passes its first edge this way at 3 ps and at 3.5 ps, and the whole ff settling run at 3 ps passed all 50 edges with windows around every edge. ngspice cuts its step to a tenth after every breakpoint, so each breakpoint costs about four time points. The first windows, 150 ps around both edges of every reference cycle, put a quarter of the ff settling run's 89644 points below 1 ps and cost about 30%, and the windows were then cut to 50 ps around rising edges. No whole ff run with the 50 ps windows has been made. At 3.5 ps without windows the ff settling deck passes its first edge and collapses at its second.

At 3.5 ps, the step that the bench now uses to stay within its CPU time at tt and ss, ff collapses in nearly every deck. In one ff run the search run collapsed at 2.97 ns and the tuning run at 3.95 ns and again, held finer, at 5.17 ns, so its fit was finished at 2.9 ps, and the settling run collapsed 43 to 47 ps after the reference source's edges at 51 ns, at 55 ns with a window there, and at 7 ns at 2.9 ps. Those points lie beyond the windows, which end 40 ps after the edge. The run was stopped on its fourth settling attempt. At tt the settling run collapsed once at 3.5 ps, 19 ps after an edge at 115 ns, inside a window, before the windows were used from the first attempt. No ff run of the bench at 3.5 ps has finished.

## Held finer from the first attempt at ff

In runs CI-2 and LOOP-ff the ff settling and transistor runs both stopped at 3 ps on their first reference edge, 14.5 ps after the source's edge. The repeats, held finer over −10 to +40 ps around every rising edge, stopped again: the settling run 46 ps after its second edge and the transistor run 6.5 ps after a falling edge, 48.9 ns into the run, so the ff bench paid for a repeat of each long run and took 2400 to 2690 CPU s. At ff the settling and transistor decks are now held at 2.5 ps over −10 to +60 ps around every rising reference edge and −10 to +20 ps around every falling one from their first attempt. The other corners, which have not collapsed in a loop run at 3 ps, are unchanged. The ff settling run (build/loop3/ff_settle_1, with the fit and preset of run CI-2) passed all its edges at 3 ps this way, at 18.4 CPU s a cycle against 14.8 s at tt without windows.

A larger maximum step between the windows was tried on the tt settling deck, since the solver stays at 3 ps for 98% of its points. At 6 ps it stopped on the first edge without windows, and with windows 53 ps after a falling edge. Up to that point it cost 3.75 CPU s per ns of simulated time against 3.66 s at 3 ps, because each time point took more iterations, so a larger step saves nothing.

