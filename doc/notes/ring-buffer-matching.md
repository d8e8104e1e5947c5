# Matching of the ring and the phase buffers

Each phase buffer's first stage is four 1-fin slvt pairs in parallel, and its driver is three 1-fin slvt n units, two 1-fin slvt p units and the 1-fin lvt trim, so every buffer has 14 devices instead of 5. The coupling capacitor and the bias resistor scale with the first stage (Cc 8 fF, Rf 125 kΩ), which keeps the coupling ratio and the bias time constant of the single pair. In the ring, every main device is four units (7, 7, 6 and 6 fins for the n device, four of 8 fins for the p device) and every cross-coupled device is two units (9 fins each for the n device, 11 for the p device), so the ring has 142 devices instead of 78. The tail source (Ndiode, Nsource), the power-down devices and the band switches are unchanged. The larger first stages and the extra junction perimeter load each ring node, and the fixed node capacitors were cut from 6.6 to 6.1 fF to hold the bands. Every unit keeps the flavour, length and junction rule of the device it replaces and carries its own instance name, so eldring/mismatch.py gives it its own offset.

These cells are a trial and are not in the repository, because the loop bench failed on both merged trials that carried them (its settling run at ss on the first, matching-integration.md, and its run at ff on M2, dac-ff-operating-point.md). They were first built as trial cells RB-T2 on commit 43c80ed, and the trial runs below ran on them. They were then built again on commit 1faaeea, with cells/ring.sp and cells/phase_buffer.sp changed alone (trial cells RB-T2 on commit 1faaeea), and the runs whose names end in -2 ran there. All figures are from the schematic and at ss unless a corner is named, and every offset is 12 mV sigma on one device instance.

## Results

| row | limit | before (43c80ed) | after (RB-T2 cells) |
|---|---|---|---|
| worst spacing error, 20 seeds, the six points of the trial at 3.4 to 4.5 GHz (ps) | ≤ 3 | 4.22 | 2.62 |
| the same, points inside 3.6 to 4.4 GHz (ps) | ≤ 3 | 3.87 | 2.09 |
| worst duty-cycle error, same points (%) | ≤ 3 | 2.59 | 2.36 |
| nominal duty-cycle error at 4.38 GHz, no offsets (%) | | 1.22 | 1.44 |
| oscillator run of five segments, no offsets (CPU s) | | 69 | 88 |

The nominal duty-cycle error grew by about 0.25% with the 1-fin driver units, since the phase outputs at ss stay low slightly longer than high (48.5 to 48.8% before the change). The 1-fin lvt trim was kept, because a stronger pull-up would move ff further above 50%.

## Blocks bench

The blocks bench ran at tt, ss and ff on the trial cells RB-T2 on commit 1faaeea (runs RB-BLOCKS-tt-2, RB-BLOCKS-ss-2 and RB-BLOCKS-ff-2, `python3 benches/blocks.py --corner ss` and likewise, schematic, with the model rows on the sets that each run fitted). It is compared with runs FINAL-tt, FINAL-ss and FINAL-ff of the README, whose ring and buffer cells are those of 43c80ed, and with the trial's runs RB-BLOCKS-ss-1 and RB-BLOCKS-ff-1 on the trial cells RB-T2.

| figure | limit | FINAL-tt | RB-BLOCKS-tt-2 | FINAL-ss | RB-BLOCKS-ss-2 | FINAL-ff | RB-BLOCKS-ff-2 |
|---|---|---|---|---|---|---|---|
| band 15 at code 0 (GHz) | ≤ 3.6 | 1.57 | 1.545 | 1.16 | 1.148 | 2.29 | 2.243 |
| band 0 at code 255 (GHz) | ≥ 4.4 | 7.08 | 7.041 | 5.20 | 5.217 | 9.05 | 8.937 |
| worst band overlap (%) | ≥ 3 | 51.6 | 53.0 | 36.6 | 37.6 | 55.4 | 57.2 |
| band spacing error (ps) | ≤ 3 | 0.39 | 0.401 | 0.55 | 0.537 | 0.33 | 0.322 |
| start-up from power-down (ns) | ≤ 100 | 3.41 | 3.38 | 1.79 | 2.37 | 1.87 | 1.88 |
| reach margin (%) | ≥ 0 | 10.68 | 10.90 | 4.15 | 4.31 | 10.84 | 11.03 |
| largest DAC step (LSB) | ≤ 1.3 | 1.21 | 1.206 | 1.29 | 1.290 | 1.17 | 1.164 |
| DAC step near the target band (MHz per LSB) |  | 8.04 | 8.11 | 6.15 | 6.25 | 8.11 | 8.15 |
| gm·I_cp·R against tt (%) | ±5 | 0 | 0 | −10.1 | −10.0 | −4.8 | −4.95 |
| target band, lock code |  | 5, 122.3 | 5, 125.3 | 2, 156.4 | 2, 155.9 | 12, 135.2 | 12, 140.3 |
| oscillator periods | ≤ 600 | 506 | 504 | 393 | 408 | 557 | 553 |
| model bandwidth (MHz) | 4 to 8 | 4.34 to 6.21 | 4.36 to 6.15 | 4.10 to 6.22 | 4.16 to 6.17 | 4.14 to 5.84 | 4.15 to 6.21 |
| model peaking (dB, stretch) | ≤ 1 | 0.84 | 0.91 | 1.12 | 1.03 | 0.98 | 1.12 |
| model lock time, worst (µs) | ≤ 5 | 3.90 | 4.69 | 3.74 | 4.40 | 4.12 | 4.05 |
| CPU time of the bench (s) |  | 857 | 752 | 830 | 877 | 917 | 764 |

Every figure that runs RB-BLOCKS-ss-1 and RB-BLOCKS-ff-1 gave, except the CPU time, is the same in RB-BLOCKS-ss-2 and RB-BLOCKS-ff-2 to the digits given, so the cells behave on commit 1faaeea as they did on 43c80ed. The gain-tracking row at ss misses its limit as it does on the cells before. Every other row that the bench gives at nominal passives keeps its state at each corner, except the model's peaking at ff, which is over the stretch limit on these cells (ring-buffer-ff-peaking.md). The model's worst lock time rises at tt and ss and stays within its limit. The CPU times come from a machine that other runs shared. In the trial the bench took 543 CPU s before and 740 s after, and the oscillator run alone, the part that these cells change, rose by 27%, of which 12% came from the buffers and 15% from the split ring.

Against FINAL-ss, the band table moves by at most 0.23% at code 128 and 0.32% at code 255. At code 0 it runs 0.45% slow in band 0 and up to 0.93% slow in band 15. At tt the whole table runs slow, by 0.42 to 0.53% at code 255, 0.60 to 0.71% at code 128 and 1.40 to 1.49% at code 0. At ff it runs slow by 0.77 to 1.22% at code 255, 0.93 to 1.42% at code 128 and 1.92 to 2.32% at code 0, the fast bands most. The fixed capacitors were set from nominal runs at ss alone, and the cause of the larger shift at tt and ff was not isolated. The target band stays at 5 at tt and 12 at ff, and the lock codes rise from 122.3 to 125.3 and from 135.2 to 140.3.

## Cell testbenches

The phase buffer's own testbench (benches/cells/phase_buffer.sp, stand-in ring with 40 ps edges, `python3 -m eldring.sim benches/cells/phase_buffer.sp --corner ss` and `--corner ff`, runs RB-PB-ss-2 and RB-PB-ff-2 on the trial cells RB-T2 on commit 1faaeea) gives the figures of the same cells on 43c80ed to the digits shown. The figures before are those of the trial on 43c80ed.

| figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| delay (ps) | 33.0 | 25.9 | 18.1 | 11.7 |
| duty cycle (%) | 49.48 | 49.26 | 50.30 | 50.36 |
| input capacitance (fF) | 0.36 | 1.10 | 0.45 | 1.55 |
| supply power of the eight buffers (µW) | 66 | 93 | | 145 |

The coupling ratio therefore holds, and the larger first stage drives the driver faster.

The ring's testbench (benches/cells/ring.sp, fixed tail currents, the eight phase buffers with their sampler and wire loads, `python3 -m eldring.sim benches/cells/ring.sp --corner ss`) ran at ss on the ring and buffer cells of commit 1faaeea (run RB-RING-ss-0, the cells before) and on the trial cells RB-T2 on that commit (run RB-RING-ss-2).

| figure at ss | RB-RING-ss-0 | RB-RING-ss-2 |
|---|---|---|
| band 0, band 15 at 560 µA (GHz) | 4.558, 1.563 | 4.557, 1.557 |
| beta over the bands | 0.484 to 0.556 | 0.490 to 0.564 |
| start-up from power-down, band 0 and band 15 (ns) | 0.21, 0.36 | 0.21, 0.37 |
| release of the latched state, band 0 and band 15 (ns) | 0.75, 2.26 | 0.72, 2.09 |
| settled spacing error, ring nodes and buffer outputs (ps) | 0.008, 0.045 | 0.009, 0.043 |
| worst spacing error over the band sweep (ps) | 0.16 | 0.43 |

The split cross-coupled devices keep the strength ratio of ring-latch.md, and the latched state is released as before. The band sweep reads one period of each band and current from 0.8 ns after a start from a running pattern. Its worst spacing error rose with the split cells, and the cause was not traced. The settled figures and the blocks bench's band spacing error (0.537 ps against 0.55) show no such rise.

## Trial method

The trials run the oscillator deck of eldring/core.py (core.run_oscillator) at ss, one run per seed from power-down, through a list of band and code segments. Each segment is settled as the blocks bench settles it (blocks.segment_settles, with a start-up allowance of 1.5 ns) and read over its last three periods of phase 0, with measure.spacing_errors and measure.duty_cycles at vdd/2. The deck edit is mismatch.Part(seed, 0.012).prepare of benches/mismatch.py, which gives each seed the same offsets as in every other deck. The offsets of the devices outside the group under test are then set to zero. The group named matched holds every device of the ring except Ndiode and Nsource, and every device of the phase buffers. The tail feeds (DAC, transconductor, bias, tail source) and the divider carry no offset in these trials, so each sample runs on the nominal band table. Feed offsets change which band and code a part locks at, and the trial reads the ring and buffers at the same frequencies instead.

The segments, in run order, are band 2 code 255 (4.38 GHz nominal), band 2 code 128 (3.85), band 3 code 128 (3.52), band 1 code 128 (4.25), band 1 code 40 (3.52 to 3.58) and band 0 code 0 (3.43 to 3.50). At ss the band search picks bands 1 to 3 for targets of 3.6 to 4.4 GHz. The points near 3.5 GHz sit just below the range on the slow end of each band, where the edges are slowest, so they bound the lock points at 3.6 GHz from above. Band 0 at code 0 is the code-0 end nearest the range. The code-0 ends of bands 1 to 3, well below the range, are listed separately.

## Trial runs

| run | cells | group | seeds | worst spacing (ps) | worst duty (%) |
|---|---|---|---|---|---|
| RB-T0 | 43c80ed | matched | 1 to 20 | 4.22 (band 0 code 0), 3.87 at band 2 code 128 | 2.59 |
| RB-A-buffer_first | 43c80ed | buffer first stages | 1 to 10 | 3.18 | 2.07 |
| RB-A-buffer_driver | 43c80ed | buffer drivers | 1 to 10 | 1.50 | 1.97 |
| RB-A-ring_main | 43c80ed | ring main devices | 1 to 10 | 3.11 | 2.04 |
| RB-A-ring_main_n | 43c80ed | ring main n devices | 1 to 8 | 1.90 | 1.74 |
| RB-A-ring_main_p | 43c80ed | ring main p devices | 1 to 8 | 2.23 | 1.69 |
| RB-A-ring_cross | 43c80ed | ring cross-coupled devices | 1 to 10 | 0.99 | 1.67 |
| RB-T1 | buffers split, ring main devices as four units, cross-coupled single, Cfix 6.1 fF | matched | 1 to 20 | 2.81 | 2.49 |
| RB-T2 | RB-T2 cells | matched | 1 to 20 | 2.62 (band 0 code 0), 2.09 inside the range | 2.36 |
| RB-T2-ends | RB-T2 cells | matched, band 2 code 255 and the code-0 ends of bands 1 to 3 | 1 to 20 | 3.02, 3.44 and 3.64 at 3.11, 2.78 and 2.53 GHz | 2.29 |
| RB-T3 | as RB-T2 with the main devices as six units (n 5/5/4/4/4/4, p 6/6/5/5/5/5 fins), Cfix 5.95 fF, 174 ring devices | matched | 1 to 20 | 2.07 (band 0 code 0), 1.79 inside the range | 2.30 |

The attribution runs (RB-A) read band 2 at codes 255 and 128 and band 1 at code 40 alone, and their figures include the nominal 0.4 ps. They showed that the ring's main devices matter as much as the buffers' first stages, more than the single sample of the review suggested, and that their error grows fastest towards the slow end of a band. The n and p main devices share it about equally. The cross-coupled devices and the buffer drivers gave at most 1.0 and 1.5 ps.

RB-T1 split the buffers and the ring's main devices alone (126 ring devices). Its worst samples (seeds 2, 17 and 20) were then read with one group at a time at band 2 code 255, band 1 code 40 and band 0 code 0: the buffers gave 0.85 to 1.23 ps, the main devices up to 1.67 ps (seed 20), and the cross-coupled devices up to 1.30 ps (seed 17). Splitting the cross-coupled devices in two (RB-T2) took the worst from 2.81 to 2.62 ps and from 2.62 to 2.43 ps at band 1 code 40.

The code-0 ends of bands 1 to 3 lie at 2.5 to 3.1 GHz, below the range, and no target inside it is locked there. There seed 2 reaches 3.02 to 3.64 ps, and 5 of the 60 readings exceed 3 ps (RB-T2-ends), so a bench that reads a band's code-0 end outside the range will still report spacing errors over the limit on these cells.

The nominal runs (no offsets, band 0 code 255, band 2 codes 255 and 128, band 1 code 40, band 0 code 0) set the fixed capacitors. The buffers alone slowed the ring by 1.1% at code 255 and 2.0% at code 0, and the split ring by about 1% more. At 6.6 fF the split cells ran 2.2% slow at code 255, at 5.6 fF 3.2% fast, and 6.1 fF brings them within 0.5% of the cells before at those points.

## Mismatch bench

The mismatch bench of the trial tree on 43c80ed (`python3 benches/mismatch.py --corner ss --seeds 20`, run RB-MISMATCH-ss, the RB-T2 cells, with every cell offset and each sample at its own band and code nearest 4.0 GHz and at both ends of that band) printed a worst spacing error of 3.93 ps (seed 4) and a worst duty-cycle error of 2.54% (seed 17), against 4.15 ps and 12 samples over 3 ps in run MISMATCH-ss. It offset 714 devices (578 before) and took 3339 CPU s (2811 s in run CI-9, on a differently loaded machine). Its four samples over 3 ps (seeds 2, 4, 10 and 12, at 3.40, 3.93 to 4.34, 3.29 and 3.51 ps) are all read at a code-0 end between 2.05 and 2.75 GHz, where the tail feeds of those samples put their bands. Its waveforms read segment by segment give 104 readings, 63 of them inside 3.6 to 4.4 GHz, and the worst of those is 2.33 ps (seed 2 at 3.80 GHz, its probe at band 2 code 128). The bench's first segment is read before the tail has settled, so its frequencies there run a few percent fast. The phase_spacing row therefore stays over its limit on this bench until the bench reads only the bands and codes that the search can lock inside the range. The mismatch bench and the loop bench have not been run on the trial cells RB-T2 on commit 1faaeea outside the merged trials.

## Choice

Inside 3.6 to 4.4 GHz the worst spacing error of these cells over the 20 seeds is 2.09 ps, and 2.43 ps at band 1 code 40 and 2.25 ps at band 3 code 128, just below the range, against the 2.5 ps aimed at. Their worst duty-cycle error is 2.36%. Six main units (RB-T3) take the worst to 2.07 ps and would also bring the code-0 ends down, at 32 more devices in the ring. That split is the next step if the rows must hold at the code-0 ends below the range or need more margin. Its trial cost about the same CPU time as RB-T2 on the shared machine, which does not resolve a difference of that size.
