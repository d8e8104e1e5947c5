# Mismatch bench over its period count after the bias start-up fix

## What failed

With the bias start-up sensed on ogate (commit 88712e7), the mismatch bench at ss took 3099 simulated oscillator periods (run MISMATCHFIX-ss, schematic) against the 3000 of mismatch_periods. The cells before took 2017 (run MISMATCHBIAS-ss, commit 21cc4e0).

## Cause

The bias now approaches its operating point from below, so the ring starts later: the nominal start-up of band 3 at ss, the first band of the target band's group, rose from 0.60 ns to 4.01 ns. Each sample's start-up allowance was twice that start-up plus two periods, and it is spent in both of a sample's runs from power-down, the probe and the release. The extra 6.8 ns of allowance at about 3.8 GHz is about 26 periods a run, 52 a sample and about 1040 over the 20 samples, most of the rise of 1082.

## Fix

The allowance is 1.5 times the nominal start-up of the band group (commit b430ac8). Every part started within it and the 1 ns of settling that follows: 2.49 to 4.29 ns, and seed 17, whose bias settles at a low operating point, in 7.14 ns against a window that ends about 7.5 ns after the release. A part that starts later is still run again with its allowance doubled, so a late part is never read early. The bench then took 2828 periods (run MISMATCHFIX2-ss), and its first reading of each part comes about 7.5 ns after the release, after the bias's outputs have settled to 0.1% in 19 of the 20 parts. The row's limit is unchanged.
