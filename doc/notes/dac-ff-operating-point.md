# dac: operating points at ff

## What failed

With the trial DAC DAC-v4a on commit 1faaeea (dac-matching.md, both devices of each switch pair gated), the DAC table's operating points at ff fall back to ngspice's transient operating point, which roughly doubled the blocks bench's CPU time there. At ff with a 0.500 V tail and the reference line at 0.4609 V, source stepping alone (`gminsteps=0 noopiter`, the table's first attempt) failed at 5 of the codes 0, 1, 15, 16, 127, 128, 200 and 255, and at 6 of them when the limit of the direct iteration was raised to 1000. Every one of those points then took a transient operating point, and a whole table of 256 codes ran for more than 10 CPU minutes before it was stopped. The same deck with the tail at 0.6515 V converged at all 256 codes by source stepping in 119 CPU s. The bias operating point of `characterise.bias_point` at 0.500 V and ff also failed at code 255, with every bias node at NaN after gmin stepping, source stepping and the transient operating point. The blocks bench at ff (run BLOCKS-ff-v4a, `python3 benches/blocks.py --corner ff`, trial DAC DAC-v4a on commit 1faaeea, schematic) stopped there in the same way, with the tail at 0.500164 V, after its oscillator runs had taken 826 CPU s, so it gave no DAC, model or CPU-time figures at ff. A transient operating point alone (`optran 0 0 0 100n 10u 0`, no stepping) failed on the table's deck as well, after 558 CPU s on eight codes.

The loop bench at ff then stalled on a merged trial that carries the held pairs. That trial, M2, holds every trial on commit 1faaeea: the trial cells RB-T2 of the ring and buffers (ring-buffer-matching.md), the trial DAC DACHELD-rvt, the trial cells FEED-2 of the tail feed (tail-feed-matching.md), the bias start-up of bias-startup-kick.md, the kit standard cells with their junction areas from one rule again, and the settled mismatch bench (mismatch-settled-bench.md). On M2 the loop bench at ff (`python3 benches/loop.py --corner ff`) did not get past its settling preset deck in 35 CPU minutes. That deck (eldring/behavioural.ring_currents) is a 14 ns transient with `.option method=trap klu` and a 5 ps maximum step.

## Cause

Both switches of a pair take the same gate, so every pair that is off is a stack of two off lvt devices, and the node between them (direct_k and join_k) is held only by their leakage. At ff and 0 °C that conductance is below about 1e-10 S. The kit's BSIM-CMG models run through OSDI without the voltage limiting of ngspice's own devices, so the Newton steps at those nodes overshoot and source stepping gives up. With one gated switch and the second held on (gate at vss) no node is left between two off devices, and the tables at ff and 0.496 or 0.500 V converged at every code by source stepping (run DACV4A-held, a working version of the generator before the trial DAC DAC-v4a on commit 1faaeea), but that cell's carries at ss fell to 0.70 LSB (dac-matching.md).

A shunt of 1e10 ohm on every node (`rshunt=1e10`, or `gmin=1e-10`, which gave the same currents) made source stepping converge at all eight codes in 4.3 CPU s against 26 s, and 1e8 ohm did too. 1e11 and 1e12 ohm did not. Those shunts also carry current, and they moved the codes' currents by up to 0.13 LSB (1e10 ohm) and 0.8 LSB (1e8 ohm) against the transient fallback.

| aid at ff, tail 0.500 V, codes 0, 1, 15, 16, 127, 128, 200, 255 | points by source stepping | largest change against the default fallbacks (LSB) |
|---|---|---|
| source stepping alone (the table's first attempt) | 3 | 0.010 |
| the same with `srcsteps=20` | 4 | 0.024 |
| direct iteration limit of 1000, then source stepping | 2 | 0.011 |
| `.nodeset` of 0.5 V on every direct_k and join_k node | 2 | not compared |
| KLU in place of Sparse 1.3 | 2 | 0.008 |
| `rshunt=1e12` | 4 | 0.003 |
| `rshunt=1e11` | 2 | 0.031 |
| `rshunt=1e10` or `gmin=1e-10` | 8 | 0.132 |
| `rshunt=1e8` | 8 | 0.914 |

These are runs DACOP-ff (schematic, the trial DAC DAC-v4a on commit 1faaeea, `characterise.dac_table`'s deck with the options named). The default fallbacks (dynamic and true gmin stepping, then source stepping, then the transient operating point) are the reference, since the bench falls back to them.

Every aid that leaves the circuit alone (more source steps, a longer direct iteration, KLU) moved some code by 0.008 to 0.024 LSB. Those are two converged solutions of the same deck, so the spread is the solver's own tolerance (reltol of 1e-3 on node voltages, about 0.5 mV at the split node and the dump) and not a change of the circuit. The 2% of an LSB seen before with `srcsteps=20` is the same spread. A table with reltol tightened to 1e-6 ran for more than 16 CPU minutes on the eight codes and was stopped, so the spread has not been taken out of the comparison.

The loop bench's stop was traced no further than run KLUCHECK-ff, made on the same preset deck of M2 cut to 2.2 ns, on a loaded machine.

| DAC and solver | transient to 2.2 ns |
|---|---|
| 700-device DAC, KLU | not finished in 240 s, singular matrix warnings at n.xdac.nfine_3#t and n.xvtoi.nin_b_1#t |
| 700-device DAC, Sparse 1.3 | 112 s |
| 312-device DAC of commit 1faaeea, KLU | 2.7 s |

The .op of the same deck converged in 3 s by dynamic gmin stepping. The cause of the stalled transient under KLU was not found.

## Fix

For the bias operating point, the trial set the last fallback's transient of `characterise.bias_point` to 1 ns steps over 2 µs (`optran 1 1 1 1n 2u 0`) in place of 100 ns over 10 µs. On the deck at which the bench stopped, code 255 then converged in that transient (tail current 912.9 µA), and the code-0 figures, which gmin stepping reaches, came out exactly as before (line 0.460883 V, run BIASOP-ff, schematic, trial DAC DAC-v4a on commit 1faaeea with that fallback). The fallback is reached only where every stepping fails, so no other operating point moves. The blocks bench at ff was not run again on the stacked pairs with it.

For the DAC, each switch pair of the trial DAC DACHELD-rvt on commit 1faaeea has one gated switch and a second device held on (dac-matching.md), so no node is left between two off devices. The gated switch is rvt with 48 fins, because a single off lvt switch leaked enough to bring the carries at ss down to 0.70 LSB, and the held device stays lvt at 40 fins. On that cell the table's deck at ff, one deck of all 256 codes with the reference line of the earlier cell's bias point, converged at every code by source stepping alone (run DACHELD-ff, schematic). At 0.500 V (line 0.460851 V) it took 120 CPU s and gave a full scale of 994.9 µA and steps of 0.735 to 1.211 LSB, and at 0.6515 V (line 0.438338 V) 129 CPU s, 829.4 µA and 0.910 to 1.167 LSB.

The blocks bench at ff (run BLOCKS-ff-held, `python3 benches/blocks.py --corner ff --folder build/blocks-ff`, trial DAC DACHELD-rvt on commit 1faaeea, schematic) then ran to its end in 1026 CPU s. Both of its DAC tables converged by source stepping, so neither was taken again with the fallbacks, and both of its bias points converged by the default gmin stepping without reaching source stepping or the transient. Its figures are in dac-matching.md.

The held-pair DAC cannot land until the loop bench's transients run with it under KLU at ff.
