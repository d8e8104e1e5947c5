# dac: matching of the unary cells

This DAC is a trial and is not in the repository, which keeps the 312-device cell. It was tried on commit 43c80ed (matching-integration.md) and again on commit 1faaeea, and it cannot land until the loop bench's transients run with it under KLU at ff (dac-ff-operating-point.md). In its last form it has 700 devices. Every unary cell has its own switches to each of its three places. Cells 0 to 14 reach their own bank of sixteen 1-fin slvt level devices, held on, through a pair of devices in series, and every cell reaches the split node through another pair. In each pair the device at the cell is an rvt 48-fin switch and the second is an lvt 40-fin device held on (gate at vss), so no node is left between two off devices (dac-ff-operating-point.md). A cell above the code goes to spill through a slvt 32-fin switch and its own common-gate device. A carry therefore changes nothing but switches, and the bank that a cell uses when on is always its own. The sixteen levels of a bank stand for the sixteen 1-fin slice switches of the split node, each with its own offset, so that a bank and the slices match on average rather than through one 16-fin device. The reference path has an rvt 39-fin and an lvt 33-fin device, both on, and a 13-fin level device. The gates come from a thermometer of code[7:4] (above_k, on_k_n and split_k_n for each cell), built from the group and column decode. The dump follower is four units, each a 68-fin follower, a 100-fin diode and a 1-fin level shift with its 1-fin mirror.

In the trial the netlist (cells/dac.sp) was written by a generator (eldring/dac_cell.py, `python3 -m eldring.dac_cell`), and a test (tests/test_dac_cell.py) checked that the cell is the generator's output and, by following the conducting paths of the decode's static gates, that every code takes each cell down exactly one path and that the slices follow code[3:0].

The cell was first built as the trial DAC DAC-v4a of commit 43c80ed, with both devices of each pair gated. On commit 1faaeea it was built again in that form from the generator, with the blocks bench's second table at the highest tail described below (trial DAC DAC-v4a on commit 1faaeea). The trial DAC DACHELD-rvt on commit 1faaeea is the same with the held pairs (Held switch pairs, below) and with the bias point's last fallback at 1 ns steps (dac-ff-operating-point.md). Two working versions of the generator, before the trial DAC DAC-v4a on commit 1faaeea and with 32-fin reference switches, settled the two points that the trial's description left open (schematic, DC tables at ss and 0.496 V). With one gated switch and a second held on in each pair (run DACV4A-held), the carries ran from 0.70 LSB at code 16 to 0.82 LSB at code 240, because an off cell's drain leaks through a single off switch into the split node. With both switches gated (run DACV4A-stack) they ran from 0.77 to 0.82 LSB, as in the trial. On the trial DAC DAC-v4a on commit 1faaeea the full scale at 0.496 V, codes 0 and 255 with the bias's reference line, is 664.8 µA at ss and 1010.0 µA at ff (run DACV4A-fs, schematic), against 664.8 and 1010.1 µA in the trial.

## Method

The trials are DC tables from `characterise.dac_table`, one operating point a code, with the reference line held at the level that `characterise.bias_point` gives at the same tail. The operating tail is 0.496 V at every corner (the target band at code 128, dac-bench-method.md). The highest tails are those of the crossings' oscillator runs in doc/crossings.md: 0.625 V at tt, 0.5933 V at ss (taken as 0.593 V) and 0.6505 V at ff. Steps are in the table's own LSB. A mismatch sample is the same table with the deck passed through `benches/mismatch.py`'s `Part(seed, vt_sigma).prepare`, 12 mV per device instance, at the operating tail and on the nominal table's LSB, seeds 1 to 20 (the mismatch bench's own). The mismatch bench itself takes each sample's own tail from an oscillator probe, so its figures can differ a little from these.

## Attempts

All figures are schematic, at ss unless named otherwise.

| run | cell | steps, nominal, 0.496 V (LSB) | steps, nominal, highest tail (LSB) | smallest step of the seeds (LSB) |
|---|---|---|---|---|
| DAC-base | cells of commit 43c80ed | 0.78 to 1.25 | 0.68 to 1.33 (0.593 V), 0.60 to 1.39 at tt (0.625 V), 0.48 to 1.50 at ff (0.6505 V) | −0.868 (seed 1), 4 of seeds 1 to 10 backwards |
| DAC-v1 | each cell with its own group and column switches into its own bank, six follower units of 33 fins | 0.19 to 1.30 | −0.41 to 1.39 | not run |
| DAC-v3 | one decoded switch pair per place, slvt 32 fins | 0.50 to 1.13 | not run | not run |
| DAC-v4a | as DAC-v3 with lvt 40-fin switches, four follower units (the trial DAC DAC-v4a) | 0.77 to 1.12 | 0.80 to 1.05 | 0.270 (seed 8), none backwards |
| DAC-v4b | as DAC-v4a with rvt 48-fin switches | 0.82 to 1.11 | not run | not run |

DAC-v1 lost 0.45 LSB at every carry to its follower copy alone. Each follower unit's shift drew 1/33 of the unit's current from the tail, against 1/200 before, and the dumped current rises by a whole cell at a carry. Its off cells also leaked into the tail through an off group switch and an on column switch, which left the carries between 0.14 and 0.82 LSB at 0.593 V and −0.41 LSB at code 64.

In DAC-v3 the carries rose from 0.50 LSB at code 16 to 0.80 LSB at code 240, in step with the number of off cells. An off cell's drain sits near 0.63 V at ss, about 100 mV above the split node, and its off slvt switches into the split node leak about 60 nA at 100 °C. The tail takes that leak in proportion to the slices steered to it and loses all of it at the carry. With lvt switches the carries are 0.77 to 0.81 LSB, of which the follower copy takes about 0.16 LSB, and rvt switches raised them by a further 0.05 LSB at the price of 48 fins (the generator with SWITCH_MODEL = pmos_rvt, SWITCH_FINS = 48 and REFERENCE_SWITCH_FINS = 39). DAC-v4a was chosen.

## Dump level

In the cells of commit 43c80ed the ramp of steps within a group puts the dump about 11 mV below the tail at ss and 0.496 V and about 28 mV below it at ff and 0.6505 V. That is the ramp of steps from the first slice of a group to the last (0.48 to 1.50 LSB at ff). The shift's mirror runs at a drain voltage that rises with the tail, and the follower's drain voltage does too. The follower units now run at 1.47 times the density of their shift (68 against 100 fins), which moves the dump up by 10 to 15 mV.

| dump minus tail at code 8 (mV) | ss 0.496 V | ss 0.593 V | tt 0.496 V | tt 0.625 V | ff 0.496 V | ff 0.6505 V |
|---|---|---|---|---|---|---|
| four units of 200 fins, diode 200 | −15.7 | −17.4 | −9.5 | −14.5 | −8.3 | |
| four units of 150 fins, diode 200 | −5.5 | −6.9 | −1.3 | −6.2 | −0.8 | |
| four units of 200 fins at l = 40 nm, diode 200 | −7.7 | −8.5 | | | −2.8 | −5.5 |
| four units of 68 fins, diode 100 (chosen) | +2.6 | | | | | |

These are operating points of the DAC alone at codes 1, 8 and 15 with the reference line of the bias at each tail (run DAC-dump, schematic), the first three rows on the steering of DAC-v1 and the last on one switch a place. The copy drawn from the tail is now 1/100 of the follower's current, which costs about 0.16 LSB at each carry.

## Results of DAC-v4a

The trial DAC DAC-v4a (run DAC-v4a-tables, schematic) gives these nominal tables.

| corner | full scale at 0.496 V (µA) | steps at 0.496 V (LSB) | highest tail (V) | full scale there (µA) | steps there (LSB) |
|---|---|---|---|---|---|
| tt | 734.3 (734.1 before) | 0.73 to 1.22 | 0.625 | 663.5 (667.2) | 0.91 to 1.06 |
| ss | 664.8 (665.1) | 0.77 to 1.12 | 0.593 | 571.4 (564.8) | 0.80 to 1.05 |
| ff | 1010.1 (1009.8) | 0.71 to 1.23 | 0.6505 | 825.6 (831.3) | 0.91 to 1.17 |

At tt and ff the dump sits a few mV above the tail at 0.496 V, so the first slice of a group is the largest step (1.22 and 1.23 LSB) and the carry the smallest. The full scale at 0.496 V moves by +0.02% at tt and +0.03% at ff against the cells before, so the DAC unit's ratio between ff and tt is unchanged within 0.01%.

Over seeds 1 to 20 at ss and 0.496 V the smallest step is 0.270 LSB (seed 8, codes 111 to 112), no sample steps backwards and none steps by less than 0.1 LSB. The smallest steps of the samples fall at carries or at the first slice after one, between 0.27 and 0.69 LSB, and the largest steps are 1.14 to 1.73 LSB. The same method on the cells before gave −0.868 LSB (seed 1) and four of seeds 1 to 10 backwards.

The blocks bench at ss (run BLOCKS-ss-DACv4a, `python3 benches/blocks.py --corner ss`, the trial DAC DAC-v4a, schematic with the model rows on its parameters) reads a largest step of 1.089 LSB at the operating tail (0.524 V) and 1.054 LSB at the highest tail (0.5928 V, full scale 571.9 µA), a reach margin of 4.22%, gain tracking of −10.01% and a trim count difference of 90. Its model reads a lowest bandwidth of 4.12 MHz, a highest of 6.29 MHz and a peaking of 1.19 dB. The cells of commit 43c80ed, run in the same bench at the same time (run BLOCKS-ss-43c80ed), read 1.292 LSB, 4.15%, −10.15%, 90, 4.10 MHz, 6.22 MHz and 1.12 dB.

At tt (run BLOCKS-tt-DACv4a, the trial DAC DAC-v4a) the largest step is 1.207 LSB at the operating tail (0.501 V) and 1.059 LSB at the highest tail (0.6259 V), the reach margin 10.64%, the lowest bandwidth 4.30 MHz and the peaking 0.84 dB.

At ff (run BLOCKS-ff-DACv4a, the trial DAC DAC-v4a) the largest step is 1.226 LSB at the operating tail (0.500 V) and 1.168 LSB at the highest tail (0.6515 V), the reach margin 10.86%, gain tracking −4.81%, the lowest bandwidth 4.16 MHz and the peaking 1.10 dB.

| run | blocks bench CPU time (s) | CPU time when both DAC tables were done (s) |
|---|---|---|
| BLOCKS-ss-43c80ed | 605 | 523 (one table) |
| BLOCKS-ss-DACv4a | 1188 | 1038 |
| BLOCKS-tt-DACv4a | 1143 | 1023 |
| BLOCKS-ff-DACv4a | 2143 | 2010 |

At ff the step from the end of the oscillator runs to the end of the DAC tables took about 1100 CPU s, most of it in the tables, because source stepping fails there and every part of a table is taken again with ngspice's fallbacks, each operating point now over 700 devices.

The run of the trial DAC DAC-v4a shared the machine with the DC tables of the seeds for most of its time, and the run of commit 43c80ed started as it ended, so the load differed, but the CPU time roughly doubles with the 700-device DAC. Its oscillator runs had reached band 12 at 348 CPU s against 197 s for the cells before. The DAC is in the oscillator deck of the blocks, loop and mismatch benches, so they can be expected to grow in proportion.

The level banks carry little of the mismatch. With eight 2-fin levels a bank (run DAC-v5, 580 devices, the generator's LEVELS = 8 and LEVEL_FINS = 2) the same seeds give a smallest step of 0.267 LSB (seed 8), and no sample's smallest step moves by more than 0.007 LSB. With one 16-fin level a cell (run DAC-v6, 475 devices, LEVELS = 1 and LEVEL_FINS = 16) the smallest step is 0.247 LSB (seed 8), no sample steps backwards, and no sample's smallest step moves by more than 0.027 LSB. The nominal tables of both trials equal those of DAC-v4a within 0.001 LSB. The steps that limit the samples are set by the dump follower, the slices and the sources, not by the banks, once each cell keeps its own bank and its switches do not leak. The sixteen 1-fin levels were kept, and one 16-fin level a cell would save 225 devices in every oscillator deck for 0.02 LSB of the smallest step. Neither lean bank has had a blocks run.

## Blocks bench with the stacked pairs

In these trials the blocks bench takes a second DAC table at the highest tail of its own oscillator runs (tail_max_v), with the reference line from a bias operating point at that tail, and checks its ends against that operating point as it does at the operating tail. It prints the largest and smallest step and the full scale there (dac_high_max_step_lsb, dac_high_min_step_lsb and dac_high_full_scale_ua), and the row dac_step_high_tail holds the largest step there to the same 1.3 LSB as dac_step.

The blocks bench at ss on this cell (run BLOCKS-ss-v4a, `python3 benches/blocks.py --corner ss`, trial DAC DAC-v4a on commit 1faaeea, schematic with the model rows on its parameters) repeats the trial's run BLOCKS-ss-DACv4a within a few parts in a thousand in every figure but the peaking. It is set against run FINAL-ss of the README (the 312-device cell) below.

| figure at ss | limit | FINAL-ss | BLOCKS-ss-v4a |
|---|---|---|---|
| largest DAC step at the operating tail (LSB) | ≤ 1.3 | 1.29 | 1.089 (tail 0.524 V) |
| smallest DAC step at the operating tail (LSB) | | | 0.792 |
| largest DAC step at the highest tail (LSB) | ≤ 1.3 | | 1.054 (tail 0.5929 V) |
| smallest DAC step at the highest tail (LSB) | | | 0.801 |
| DAC full scale at the operating tail, at the highest tail (µA) | | 642 | 641.8, 571.6 |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 4.15 | 4.22 |
| drift of a fixed band and code, 0 to 100 °C (%) | | 0.45 | 0.86 |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | −10.1 | −10.01 |
| trim count difference | | 90 | 90 |
| lowest and highest bandwidth after trim (MHz, model) | 4 to 8 | 4.10, 6.22 | 4.12, 6.29 |
| jitter-transfer peaking (dB, model, stretch) | ≤ 1 | 1.12 | 0.95 |
| lock time, worst over the sweep (µs, model with the logic) | ≤ 5 | 3.74 | 4.03 |
| simulated oscillator periods | ≤ 600 | 393 | 411 |
| CPU time of the bench (s) | | 830 | 1137 |

Every row is met except gain tracking, which misses by the same amount on the 312-device cell. The peaking of FINAL-ss comes from the model rows run again after the trim's refit, and the trial's run read 1.19 dB, so the three peaking figures are not from the same model run. Both DAC tables at ss converged by source stepping at every code. Of the 1137 CPU s, the oscillator runs took about 820 s, and the bias points, transconductor, pump and both DAC tables about 190 s.

At ff the bench stopped in the bias operating point at code 255 (run BLOCKS-ff-v4a, trial DAC DAC-v4a on commit 1faaeea), because of the stacked off switches (dac-ff-operating-point.md), so no blocks figure at ff has been taken on this cell. The trial's bias point fallback was then changed and converges on that deck, and with the held pairs the bench ran to its end at ff (run BLOCKS-ff-held, below).

## Held switch pairs

With both devices of a pair gated, the node between two off devices stopped the operating points at ff (dac-ff-operating-point.md). In the trial DAC DACHELD-rvt each pair has one gated switch at the cell and a second device held on, so the node between them follows the split node or the bank. A held pair of two lvt 40-fin devices (run DACHELD-lvt) leaks through a single off switch, and its carries fall to 0.705 LSB at code 16 as in run DACV4A-held. The gated switch was therefore made rvt with 48 fins, the size of DAC-v4b, while the held device stays lvt at 40 fins, so the path keeps its drop. The reference path follows with an rvt 39-fin and an lvt 33-fin device.

| run | pair | full scale (µA) | steps (LSB) | carries (LSB) |
|---|---|---|---|---|
| DAC-v4a | two gated lvt 40-fin switches | 664.8 | 0.77 to 1.12 | 0.77 to 0.82 |
| DACHELD-lvt | gated lvt 40 fins, held lvt 40 fins | 664.6 | 0.705 to 1.120 | 0.705 to 0.818 |
| DACHELD-rvt (chosen) | gated rvt 48 fins, held lvt 40 fins | 664.3 | 0.809 to 1.114 | 0.809 to 0.827 |

These are DC tables at ss and 0.496 V (schematic, the trial DAC DACHELD-rvt on commit 1faaeea with the generator's switch constants as named), each one deck of 256 codes in the form of `characterise.dac_table`'s first attempt, with the reference line held at 0.406711 V, the bias point of the trial DAC DAC-v4a on commit 1faaeea at that tail. Every point converged by source stepping. The smallest step of both held tables is the carry at code 16, and the carries of DACHELD-rvt vary by only 0.018 LSB, because the rvt switch leaks little enough that the number of off cells no longer matters. The device count stays at 700.

The blocks bench at ff on this cell (run BLOCKS-ff-held, `python3 benches/blocks.py --corner ff --folder build/blocks-ff`, trial DAC DACHELD-rvt on commit 1faaeea, schematic with the model rows on its parameters) met every row. Both DAC tables converged by source stepping at every code, and both bias points by the default gmin stepping.

| figure at ff | limit | FINAL-ff | BLOCKS-ff-DACv4a | BLOCKS-ff-held |
|---|---|---|---|---|
| largest DAC step at the operating tail (LSB) | ≤ 1.3 | 1.17 | 1.226 | 1.213 (tail 0.5002 V) |
| smallest DAC step at the operating tail (LSB) | | | | 0.735 |
| largest DAC step at the highest tail (LSB) | ≤ 1.3 | | 1.168 | 1.175 (tail 0.6509 V) |
| smallest DAC step at the highest tail (LSB) | | | | 0.907 |
| DAC full scale at the operating tail, at the highest tail (µA) | | 993 | | 994.3, 825.4 |
| DAC reach less the larger of drift and 3% (%) | ≥ 0 | 10.84 | 10.86 | 10.87 |
| drift of a fixed band and code, 0 to 100 °C (%) | | 1.08 | | 1.01 |
| gm·I_cp·R over the DAC unit, against tt (%) | ±5 | −4.8 | −4.81 | −4.84 |
| trim count difference | | 119 | | 119 |
| lowest and highest bandwidth after trim (MHz, model) | 4 to 8 | 4.14, 5.84 | 4.16 | 4.14, 5.91 |
| jitter-transfer peaking (dB, model, stretch) | ≤ 1 | 0.98 | 1.10 | 0.96 |
| lock time, worst over the sweep (µs, model with the logic) | ≤ 5 | 4.12 | | 3.87 |
| simulated oscillator periods | ≤ 600 | 557 | | 558 |
| CPU time of the bench (s) | | 917 | 2143 | 1026 |

The blocks bench at ss and tt, the table at the highest tail at ss, and the mismatch samples of seeds 1 to 20 have not been run on the held pairs.

The CPU time at ff was within 12% of the 312-device cell's, against more than twice it with the stacked pairs, because no operating point falls back to the transient. The bench shared the machine with two DC tables at its start and with other benches at its end, and CPU time is counted, not wall time.

