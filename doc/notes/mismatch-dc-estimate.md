# Placing a part's coverage from its dc decks

## What failed

A second trial of the settled bench (mismatch-settled-bench.md), not in the repository, placed each part's release and coverage ends from an estimate made at dc, and then read the part in one run from power-down. Run MISMATCH3-ss (seeds 1 to 20 at ss, schematic) was stopped before its end, with five parts finished, ten failed and four still running. In it the estimate lay 2.6% to 15.3% from the part's own readings, while an end must be read within 1.5% of the range's end. Nearly every part therefore needed one or two further runs for its ends, and a part took 168 to 282 oscillator periods, against about 130 for 20 parts to fit the bench's 3000. In the same run ten parts failed because a table fell with code, which the model refuses. In six of them it was the estimate itself, where the part's DAC steps back, and in four a table rebuilt through the readings, whose bands not read are scaled from the estimate.

## Cause

The first version of the estimate took the part's ring current as the nominal ring's current plus the change of the part's DAC and transconductor feed. The ring's fixed tail source, which copies the bias's Ntail_n 21 times, carries offsets that none of the dc decks saw. A dc deck of the bias and the ring alone, with the tail held at the nominal tail voltage and the ring standing at its mid-rail operating point, gave the following source currents, against spreads of the feed of the same order.

| part | ring source at dc (µA) |
|---|---|
| nominal | 344 |
| seed 1 | 524 |
| seed 2 | 254 |
| seed 3 | 458 |
| seed 17 | 351 |

The trial then took that deck's offset into the estimate. The estimate is still off because the ring's inverters have offsets of their own, which move the frequency at a given current, and the nominal band's frequency against current is known at three codes alone.

The estimate's fall with code came from taking the DAC's own table, which steps back in some parts, in place of the pooled table that the model takes.

The source currents are run RINGSOURCE-ss (schematic, ss, cells of every trial merged on commit 43c80ed), a deck as the bench's own but with band 2 selected, the tail at 0.5223 V and each part's offsets written in by the bench's Part.prepare.

## Fix

A last change took the estimate from the pooled DAC table. It was not run on the 20 parts, and whether it also keeps the rebuilt tables rising is not known.

The estimate's accuracy is not fixed. A probe that is part of the release run cannot help here, because the codes of one run are fixed before it starts. What remains is either a probe run ahead of the coverage run, which is the bench's former scheme and costs about 45 periods a part, or a ring that needs no further runs, that is an estimate within about 1% from a measured point of the part's own.
