# Seed 17's bias oscillates

## What failed

In run MISMATCH2-ss the mismatch bench failed seed 17, because its probe's code 255 reading on band 2 still drifted 0.397% a period after its third run. On the merged cells the part's ring never settles at any code.

## Cause

The bias of seed 17 oscillates on its own at about 0.95 GHz, and every line that it feeds carries the oscillation into the tail. From 8 to 20 ns after the release the core's pgate swings 22 mV peak to peak about 0.380 V and ogate 16 mV about 0.360 V, with ib_tail, ib_dac and ib_vtoi swinging 10 to 14 mV. The swing is the same at codes 255 and 128 and does not decay, so it is a limit cycle of the bias and not slow settling. The nominal part settles on the same band to within 0.003% a period from about 12 ns on.

The ring samples the oscillation once a period, so the drift that the bench sees depends on the ring's frequency.

| band 2, seed 17 | ring frequency (GHz) | pattern of the period | drift over two periods (% a period) |
|---|---|---|---|
| code 255 | 4.24 to 4.28 | a beat of about 9.4 ns | up to ±0.64 |
| code 128 | 3.74 to 3.83 | repeats every four periods | −1.77 to +1.45 |
| code 0 | 2.67 to 2.80 | a beat of about 18 ns | up to ±3.7 |

No reading of this part can meet the limit of 0.05% a period at any settling time, so the bench fails the part as it should.

The figures are run SEED17-ss (schematic, ss, seed 17 and nominal devices, band 2, cells of every trial in matching-integration.md merged on commit 43c80ed). Each run is core.oscillator_deck for one code from power-down, 30 ns at 3 ps maximum step, with the part's offsets written in by the mismatch bench's own Part.prepare. A second pair of runs at codes 255 and 128 wrote out the bias's pgate, ogate and ngate and the lines ib_tail, ib_dac and ib_vtoi for 20 ns, and the frequency is the peak of their spectrum from 10 to 20 ns.

## Fix

None in the bench: a part whose bias oscillates gives no steady clock, and the bench fails it as it should. The bias is fixed in its cell. Its start-up is now sensed on ogate, so the kick stays off in a part whose core runs at a quarter of the nominal current (bias-startup-kick.md, commit 88712e7). The mismatch bench also releases each seed's bias into its loads at the nominal tail voltage and counts the parts that hold a limit cycle (row bias_limit_cycles, at most 0 at ss). That row read 1 (seed 17, 23.49 mV over 30 to 40 ns) on the cells before the fix (run MISMATCHBIAS-ss, commit 21cc4e0) and reads 0 with it (run MISMATCHFIX2-ss, commit b430ac8). Seed 17 then settles at a low operating point, with 9.09 µA into the ring's tail source against 18.51 µA nominal, and its matching is a matter for the core's devices.
