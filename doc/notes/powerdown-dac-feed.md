# Power-down with the DAC still feeding the tail

## What failed

The power-down bench (benches/powerdown.py) releases the whole core at the band nearest 4.0 GHz at code 128, takes it into power-down from the running ring and holds it there for 16 ns. On the cells of commit 47950fa (run PD-MAIN, the bench of commit 7f9ba56, schematic) nothing in power-down is static at a rail:

- The tail sits at 81 to 165 mV and takes 210 to 605 µA from the DAC, against under 1 µA from the transconductor.
- At ff, 100 °C and 0.735 V the ring keeps oscillating near 460 MHz on that tail, with 47 rising output edges in the 12 ns window and the core drawing 1.71 mA.
- Everywhere else the ring stops, but the phase outputs rest at 0.13 to 0.20 V, between the rails.
- At ss, and at ff and 100 °C, div8 and div16 go on counting with the ring stopped, and div8 rests at 0.46 V at ss.
- The core draws 648 to 1709 µA in power-down, against 1297 to 2878 µA running.

## Cause

The DAC has no power-down. Its reference loop (nref, nref_sense and the level shift) settles wherever the bias sinks ib_dac. With the bias off, nref_sense carries no current, so ib_dac sits at replica, near the tail voltage, and every source is fully on. The ring's 16-fin clamp then holds the tail at 81 to 165 mV instead of near vss, and at ff and 100 °C the ring oscillates on that tail against its 1-fin clearing devices.

A pull-up on ib_dac alone is not enough. With the tail low, slice_bias falls to vss, so nref_sense and nref_copy conduct from the held line back into the level shift's diode, and the pull-up loses to that path. Pulling slice_bias itself to vdd opens the path, but then nref_copy and the level shift carry no current at the release, and the loop stays with ib_dac at vss and every source on. That was tried first (run PD-TRIAL-ff, the bench of commit 7f9ba56 at ff with 1-fin lvt devices pulling ib_dac and slice_bias to vdd and nbias to vss in power-down): its search runs, released from power-down, read 9.68 GHz at band 0 and 6.17 GHz at band 8 at code 128, against 7.89 and 4.77 GHz on the cells of commit 47950fa.

The phase buffers are AC coupled and self-biased at their trip point through rf. With the ring stopped they idle there, draw crowbar current and drive their outputs to about 0.2 V.

The divider's TSPC stages hold their state on floating nodes while the clock is stopped. With the clock held high, leakage discharges a stage's floating middle node until the stage flips, and the next node then floats the other way, so a stage counts on by itself. That takes several nanoseconds per flip at ss and at ff and 100 °C.

## Fix, tried three times and not landed

Three trials of the fix were built. The first and third meet every power-down row, and the second, the first with the ring's Cfix trimmed, went through the blocks and loop benches alone. None is in the repository, because each moved a loop bench row that main meets past its limit.

The first (trial PD-FIX) was built on commit 7f9ba56, and every run of it named in this note is that commit's bench code on the trial's cells.

- DAC, with a pd port after code7: ib_dac is pulled to vdd in power-down, and nref_sense takes its gate from slice_bias through a slvt pass gate, which opens while its gate is pulled to vdd. Every source is then off and no current returns from ib_dac to the level shift. At the release slice_bias is low, as at a start from 0 V.
- Phase buffers, with a pd port after in: a 1-fin rvt device pulls the first stage's gate to vss, so every output rests at vss. It draws vdd over rf (1.4 µA a buffer at tt).
- Divider, with a pd port after clk: a 1-fin rvt device on each stage's middle node holds it low, so with the clock held high by the parked phase0 every stage output rests high, and div8 and div16 rest at vss.

The trial's device lines are below. Every instance of the three cells (the core, the oscillator netlist, the block benches and the characterisation decks) takes pd, tied to 0 V where the deck has no power-down.

```
* dac
Nref_sense ib_dac sense_gate replica vdd pmos_slvt l=20n nfin=12 (in place of the gate slice_bias)
Npd_p pdb pd vdd vdd pmos_lvt l=20n nfin=1
Npd_n pdb pd vss vss nmos_lvt l=20n nfin=1
Noff_reference ib_dac pdb vdd vdd pmos_lvt l=20n nfin=2
Npass_n sense_gate pdb slice_bias vss nmos_slvt l=20n nfin=1
Npass_p sense_gate pd slice_bias vdd pmos_slvt l=20n nfin=1
Noff_sense sense_gate pdb vdd vdd pmos_lvt l=20n nfin=1
Cwire_pdb pdb vss {cwire}
Cwire_sense_gate sense_gate vss {cwire}
* phase_buffer
Nhold gate pd vss vss nmos_rvt l=20n nfin=1
* divider
Nhold1 n12 pd vss vss nmos_rvt l=20n nfin=1 (and Nhold2 to Nhold4 on n22, n32 and n42)
```

Every device carries the junction rule's areas and perimeters for its fin count. The figures of the power-down bench on the trial (run PD-FIX, schematic) against run PD-MAIN are below. Edges are counted from 4 ns after power-down is entered until the release, the rail distance is the largest over the same window, tail and supply are read over its last nanosecond, and the feed is its largest over the window.

| condition | edges, main / trial | farthest from a rail (% of supply), main / trial | tail (mV), main / trial | feed into the tail (µA), main / trial | supply (µA), main / trial | restart (ns), main / trial |
|---|---|---|---|---|---|---|
| tt | 0 / 0 | 26.8 / 0.001 | 118.2 / 0.47 | 356 / 5.3 | 1076 / 34 | 2.37 / 2.36 |
| ss | 3 / 0 | 48.6 / 0.017 | 114.8 / 2.84 | 278 / 9.5 | 834 / 35 | 3.58 / 3.81 |
| ff | 0 / 0 | 27.8 / 0.0005 | 141.7 / 0.33 | 519 / 5.3 | 1584 / 46 | 1.39 / 1.48 |
| ss, 0 °C | 0 / 0 | 22.6 / 0.0004 | 81.0 / 0.40 | 210 / 4.5 | 648 / 27 | 3.31 / 3.40 |
| ff, 100 °C, 0.665 V | 1 / 0 | 49.3 / 0.022 | 130.6 / 3.11 | 453 / 12.7 | 1358 / 52 | 1.93 / 1.88 |
| ff, 100 °C, 0.735 V | 47 / 0 | 50.0 / 0.020 | 165.2 / 3.09 | 605 / 13.1 | 1709 / 57 | 1.57 / 1.66 |

The feed left at ff and 100 °C is leakage. An operating point of the bias, DAC and transconductor in power-down at ff, 100 °C and 0.735 V, with the tail held at 3 mV, gives 7.9 µA from the transconductor's 648 fins of slvt source and 2.7 µA from the trial DAC, whose sources are all off. The remaining supply current is mostly the vmid divider (17 µA at tt) and the buffers' bias resistors (11 µA at tt).

## Other benches on the first trial

- Blocks bench (runs PDBLOCKS-tt, -ss and -ff): every row is met at every corner. The buffers' pull-down loads each ring node through Cc, which lowers every band's frequency by 0.07 to 0.25% at tt and 0.07 to 0.33% at ss, most at band 0, as a fixed load of about 0.05 fF a node would. At ss the start-up from power-down rises from 1.79 to 2.43 ns and the lock time from 3.74 to 4.37 µs (limits 100 ns and 5 µs), and the lowest bandwidth falls from 4.10 to 4.09 MHz.
- The DAC's current into a tail held at 0.5 V at ss and 100 °C is within 0.01% of main's at codes 0, 64, 128, 157, 200 and 255 (operating points).
- Mismatch bench at ss (run PDMISMATCH-ss): worst spacing 4.21 ps against 4.15 ps on main, duty 2.54%, smallest DAC step −0.95 LSB, start-up 4.19 ns, 2283 periods.
- Loop bench at ff (run PDLOOP-ff): every row is met, model agreement 4.2%.
- Loop bench at ss (run PDLOOP-ss): the model agreement reads 26.8% against the limit of 20% (main 18.7%, run LOOPBASE-ss of the same bench on commit 7f9ba56's cells, which repeats run LOOPJ8-ss to the digit). Its settling run ends at code 92.50 against 91.40, because the ring runs 0.21% slow at band 1 and code 128. The step response follows the model within 2.8 ps over the first 7 cycles and then overshoots it by up to 10.7 ps, as the codes dither between 91 and 92.
- A second attempt trimmed the ring's Cfix from 6.6 to 6.55 fF, which returns codes 0 and 128 of every band to main's frequency within 0.06% at ss, and code 255 within 0.2% (blocks run PDCFIX-ss). Its loop run at ss (run PDCFIX-LOOP-ss) ended its settling run at code 91.25, and its transistor run was out of lock at the step, the static error with its drift over α reading 16.07 ps against the limit of 15 (main 14.64 ps).

## Third trial: buffers parted from their rails

Trial PDT3 keeps the DAC and divider lines above and parks each phase buffer without adding anything on gate, the node that loads the ring through cc. The first stage is parted from both rails by a header and a footer that are on in run mode, and npark holds mid at vdd in power-down, so out rests at vss and rf takes gate to vdd. It was built on commit 0dfb748, with the instances as in trial PD-FIX, the ring's block bench (benches/cells/ring.sp) driving the buffers' pd from its own power-down source, and eldring.behavioural reading the divider's outputs one port later. Every trial run named below is that commit's bench code on these cells.

```
* phase_buffer, ports in pd out vdd vss
Nn1 mid gate foot vss nmos_slvt l=20n nfin=1 (source on foot in place of vss)
Np1 mid gate head vdd pmos_slvt l=20n nfin=1 (source on head in place of vdd)
Nfoot foot run vss vss nmos_slvt l=20n nfin=4
Nhead head pd vdd vdd pmos_slvt l=20n nfin=4
Npark mid run vdd vdd pmos_lvt l=20n nfin=1
Nrun_n run pd vss vss nmos_lvt l=20n nfin=1
Nrun_p run pd vdd vdd pmos_lvt l=20n nfin=1
Cw3 foot vss {cwire}
Cw4 head vss {cwire}
Cw5 run vss {cwire}
```

Every device carries the junction rule's areas and perimeters. The power-down bench (run PDT3, `signoff sim` of the power-down rows, schematic) meets every power-down row at all six conditions:

| condition | edges | farthest from a rail (% of supply) | tail (mV) | feed into the tail (µA) | supply (µA) | restart (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 0.001 | 0.47 | 5.3 | 23 | 2.16 |
| ss | 0 | 0.013 | 2.84 | 9.5 | 26 | 3.56 |
| ff | 0 | 0.0003 | 0.33 | 4.9 | 30 | 1.43 |
| ss, 0 °C | 0 | 0.0003 | 0.40 | 4.2 | 19 | 3.30 |
| ff, 100 °C, 0.665 V | 0 | 0.016 | 3.11 | 13.0 | 40 | 1.89 |
| ff, 100 °C, 0.735 V | 0 | 0.015 | 3.09 | 13.3 | 42 | 1.42 |

The supply current held is 9 to 15 µA below trial PD-FIX's, because no buffer draws vdd over rf.

The ring still moves in run mode. Released from power-down at ss, band 1, the frequency of phase0 from 4 to 7 ns (runs FREQ-ss, eldring.behavioural.search_frequency with a 7 ns stop and a 3 ps maximum step) is 4.263148 GHz on main's cells, 4.263434 GHz with the DAC lines alone (+0.007%) and 4.264662 GHz on trial PDT3 (+0.036%) at code 128, and +0.031% at code 255. An 8-fin header and footer gave +0.10%, and the header and footer put between the stage and mid gave +0.20%, so neither was taken further.

- Blocks bench (runs PDT3-BLOCKS-tt, -ss and -ff): lock time 3.90, 3.97 and 4.44 µs, lowest bandwidth 4.29, 4.17 and 4.13 MHz, start-up from power-down 3.37, 1.32 and 1.88 ns, largest DAC step 1.21, 1.29 and 1.17 LSB at tt, ss and ff. These were read from the bench's output, not judged row by row by signoff.
- Loop bench at ss (run PDT3-LOOP-ss): the settling run ended at code 91.30 (main 91.40). The transistor run was out of lock at its step: its 8 errors before the step climb from 1.0 to 10.2 ps, 1.31 ps a cycle against a bound of 1.27, and the static error with its drift over α reads 15.36 ps against 15 (main 14.64 ps).
- Loop bench at ff (run PDT3-LOOP-ff): in lock, but the correction over the 2 cycles after the step is 0.628 of the model's against the row's 0.75 to 1.4 (main 0.93). Model agreement 14.06%.
- Loop bench at tt (run PDT3-LOOP-tt): every figure within its limit, model agreement 11.93% (main 6.9%), correction ratio 0.848.
- The mismatch bench at ss was stopped at seed 8 once the ss loop run had missed, so it gives no figure.

## Why no trial lands

On main's own cells the ss loop rows turn on the solver. Runs of commit 0dfb748's loop bench at ss on its own cells, with nothing changed but the loop bench's maximum step (MAX_STEP in benches/loop.py), gave:

| maximum step | run | settling code | drift before the step (ps a cycle) | static error plus drift over α (ps, ≤ 15) | model against the transistor run (%, ≤ 20) |
|---|---|---|---|---|---|
| 2.9 ps | STEP29-ss | 91.40 | 1.65 | 17.98, not in lock | not given |
| 3 ps | BASE-ss | 91.40 | 1.28 | 14.64 | 18.69 |
| 3.1 ps | STEP31-ss | 91.50 | 0.87 | 11.53 | 22.52 |

Run BASE-ss repeats run LOOPJ8-ss. A 3% change of the time step takes one row or the other past its limit, either way, so main meets them at 3 ps by the draw and not by margin. The transistor run starts at the settling run's static error, and with the transistor divider its detectors decide several ps later (loop-transistor-judgement.md, signoff/pending static_error_source). Over its 8 cycles before the step the error is still on its way there, and in the 2^-4 gear how fast it goes, and where the limit cycle stands at the step, follow the preset's residue and the codes' dithering. Any change in run mode, a solver step as much as a few femtofarads of junction, draws them again. The power-down fix can land once the transistor run starts where its own detectors decide, or is judged in a way that does not rest on that approach.
