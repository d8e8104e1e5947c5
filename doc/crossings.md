# Crossings

The specification's corners hold the slow process with the slow supply, the hot end and the passives high, and the fast process with the fast supply, the cold end and the passives low. A crossing takes one of those corners and moves its temperature, supply or passives to the other end. Four are run outside signoff:

| crossing | process | temperature (°C) | supply (V) | rscale, cscale |
|---|---|---|---|---|
| ss_cold | ss | 0 | 0.665 | 1.2 |
| ff_hot_low_supply | ff | 100 | 0.665 | 0.8 |
| ss_low_passives | ss | 100 | 0.665 | 0.8 |
| ff_high_passives | ff | 0 | 0.735 | 1.2 |

The table lives in benches/crossings.toml, and every tool that takes a corner name takes a crossing's name as well (`--corner ss_cold`, or ELDRING_CORNER). eldring/spice.py builds a crossing from its corner in the locked limits with the listed values replaced, so the header, the parameters and the typical-corner decks of the tracking figure all come out as for a corner. signoff sets its own corner, which always takes precedence, so a crossing can never enter a signoff run.

`make crossings` runs benches/crossings.py, which takes the crossings one after another and, within each, runs the blocks bench and the shortest bench of every block side by side on the simulation slots (ref_buffer, pfd_reset, charge_pump, vtoi, bbpd, dac, ring, phase_buffer, divider and bias; the loop filter is passive). Each run writes build/crossings/NAME/BENCH with its output, and summary.txt lists the exit status of each. `make crossings CROSSINGS=ss_cold` runs one.

## Results

Every figure is from a blocks bench run of commit 723f02d with the junction areas (schematic for the block rows, the loop model with the logic for lock time, bandwidth, peaking, drift lock and calibration). Figures in bold miss their limit; peaking is a stretch row. The runs are build/after/tt, build/after/ss and build/after/ff for the corners, and build/crossings/NAME/blocks for the crossings, except ss_cold, whose figures are from build/crossings/ss_cold/blocks_rerun (see below).

| row | limit | tt | ss | ff | ss_cold | ff_hot_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.6 | 1.569 | 1.159 | 2.287 | 1.083 | 2.377 | 1.943 | 1.445 |
| range_high | ≥ 4.4 | 7.076 | 5.2 | 9.047 | 5.614 | 8.125 | 6.02 | 7.553 |
| band_overlap | ≥ 3 | 51.59 | 36.63 | 55.42 | 51.27 | 39.65 | 18.02 | 66.4 |
| band_spacing | ≤ 3 | 0.3909 | 0.549 | 0.3334 | 0.5063 | 0.3992 | 0.5091 | 1.332 |
| lock_time | ≤ 5 | 3.811 | 3.598 | 3.682 | 3.713 | 3.477 | not printed | 3.931 |
| bandwidth_low | ≥ 4 | 4.711 | 4.491 | 4.439 | 4.829 | 4.64 | **3.046** | **3.911** |
| bandwidth_high | ≤ 8 | 6.064 | 5.118 | 5.208 | 6.049 | 6.214 | 4.565 | 5.095 |
| jitter | ≤ 4 | not printed at any corner (pending) | | | | | | |
| peaking | ≤ 1 | 0.9876 | **1.082** | **1.146** | 0.9015 | 0.7918 | **1.194** | **1.32** |
| ring_startup | ≤ 100 | 3.413 | 1.786 | 1.87 | 5.049 | 1.678 | 0.9948 | 1.923 |
| dac_reach | ≥ 0 | 10.68 | 4.151 | 10.84 | 10.46 | 8.251 | **-6.382** | 9.576 |
| dac_step | ≤ 1.3 | 1.21 | 1.292 | 1.169 | 1.159 | **1.353** | 1.174 | 1.133 |
| gain_tracking | -5 to 5 | 0 | **-10.14** | -4.77 | 0.5297 | **-5.656** | **-20.3** | **-7.698** |
| blocks_periods | ≤ 600 | 506 | 393.4 | 556.7 | 473.7 | 530.4 | 433.3 | 470.4 |
| drift_lock | ≥ 1 | 1 | 1 | 1 | 1 | 1 | **0** | 1 |
| calibration_low_passives | ≤ 0 | 0 | 0 | 0 | 0 | 0 | **3** | 0 |
| trim count difference, codes 16 and 240 | | 117 | 90 | 119 | 112 | 100 | 58 | 132 |
| drift of a fixed band and code, 0 to 100 °C (%) | | 1.714 | 0.4502 | 1.085 | 0.5286 | 2.324 | 8.223 | 1.741 |
| DAC full scale at the target band's tail (µA) | | 724.6 | 642.1 | 993 | 507.7 | 1002 | 814.3 | 968.1 |
| highest tail voltage in the oscillator runs (V) | | 0.625 | 0.5933 | 0.6505 | 0.6045 | 0.5847 | 0.599 | 0.6558 |

Every block bench ran to its end at every crossing (exit status 0 in build/crossings/NAME/NAME_OF_BENCH.out and .err), apart from the two runs at ss_cold that are described below and were repeated after their fixes.

Before the DAC change and the junction areas, the blocks bench at ss_low_passives (build/before/ss_low_passives) read a trim count difference of 52, calibration failing in all nine cases, no lock in any of the twelve start cases, a reach margin of −6.69%, a drift of 8.61%, a lowest bandwidth of 3.75 MHz and gain tracking of +14.0%. At ss (run BLOCKS2-ss of the README) the reach margin was −2.13%, the drift 6.39% and gain tracking +12.8%.

## Failures and their causes

ss_cold stopped twice in the first crossing run. The blocks bench's pump-current deck collapsed with a time step too small 8.204 ns into the run, where all three pump bits change at once (build/crossings/ss_cold/blocks). The deck is now repeated at 3 ps and then 2 ps after a collapse (doc/notes/blocks-pump-deck-cold.md), and the repeated run passed (build/crossings/ss_cold/blocks_rerun). The ring bench's release runs ended at 5 ns, too early for a whole period of band 15 at 1.5 GHz after 4 ns, so its last edge measure failed (build/crossings/ss_cold/ring). They now run to 6 ns, and the bench ran through (build/crossings/ss_cold/ring_rerun).

At ss_low_passives the target band's tail sits at 0.566 V at code 128 and reaches 0.599 V, so only about 66 mV is left above it at the top codes. The DAC's cells still copy their reference there, but the bias's output device that sinks ib_dac from the gate line is left with about 0.15 V, and ib_dac falls by about a third from a 0.50 V tail to 0.60 V (doc/notes/dac-slow-supply-headroom.md). The upper codes therefore still lose current, the trim count difference is 58 against the floor of 57, and with a count error of one the trim fails in three of the nine bandwidth cases (calibration_low_passives) and the lowest bandwidth of the rest is 3.05 MHz. The logic model never raised lock in any of its twelve start cases, which the trim's single count of margin may explain but which was not isolated. A fixed band and code runs 8.2% slower at 100 °C than at 0 °C, as it did with the old DAC (8.6%), so the drift comes from the ring's tail feeds at the top of the swing rather than from the DAC cells. That drift sets the reach margin of −6.4% and lets the 0 to 100 °C ramp drop lock (drift_lock).

Gain tracking misses at ss (−10.1%), at ss_low_passives (−20.3%), at ff_hot_low_supply (−5.7%) and at ff_high_passives (−7.7%). The DAC's full scale over ib_dac now varies by about 1% between tt and ss at a 0.496 V tail, so the row now shows gm·I_cp·R itself against the bias current. At ss the product over the DAC unit is 76.8 against 85.5 for the typical corner's decks at the same tail (build/after/ss). At ss_low_passives the bias current rises only 1.29 times for resistors 1.5 times lower than at ss, so I_cp·R falls with the passives. The old DAC's unit, 16% low against ib_dac at ss, had turned the same deficit into +12.8%.

At ff_hot_low_supply the largest DAC step is 1.35 LSB, at the last slice of every group (codes 14 to 15, 30 to 31 and so on), with 0.68 LSB at the carry into 240. That is the pattern of a dump sitting above the tail, where the last slice to leave it takes more than its share. The dump's level copy was matched to the follower at ss and tt and has not been checked at ff and 100 °C. The DAC's own bench shows the same at both fast crossings: its largest step is 1.32 LSB at a 0.496 V tail and 1.42 LSB at 0.544 V at ff_hot_low_supply, and 1.19 and 1.49 LSB (at 0.565 V) at ff_high_passives, against 1.13 to 1.24 LSB at the two slow crossings (build/crossings/NAME/dac).

At ff_high_passives the lowest bandwidth is 3.91 MHz. gm·I_cp·R over the DAC unit is 7.7% low against tt there (gain tracking), and the trim, which sees only the DAC unit, cannot correct it.

The peaking stretch row exceeds 1 dB at ss, ff and two crossings. The DAC's step near the target band is larger than before at ss and ff, so the integral path's gain is higher and its damping lower.

## After the trim's refit

The trim's tables and centre were refitted on the corner sets of runs FINAL (README) and its range was set on the scaled count difference. The blocks bench was then run once more at ss_low_passives on that tree (build/final/ss_low_passives, run FINAL-ss_low_passives). Its trim count difference is 58, and the trim now accepts every one of the 992 cases of the bandwidth sweep, so the calibration_low_passives row is met. The loop is still not good there: the lowest bandwidth is 2.24 MHz (the pump's top code cannot make up the low DAC gain at the top codes), the reach margin is −6.4%, a fixed band and code drifts 8.2% over temperature, the drift ramp drops lock, peaking is 1.30 dB, and not every model start-up locks, so no lock time is printed. Of its 113 start-ups 20 never raise lock and 38 raise it in a false lock 62 to 70 codes above the lock code, because the trim's start code lies 24 to 39 codes high and the top pump code leaves α at 0.041 to 0.073 (doc/notes/crossing-low-passives-lock.md, model). The other crossings were not run again after the refit.
