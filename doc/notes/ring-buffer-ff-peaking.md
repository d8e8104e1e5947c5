# Model peaking at ff with the matched ring and buffers

## What failed

With the ring's stage devices and the phase buffers as repeated units (ring-buffer-matching.md), the blocks bench at ff on the trial cells RB-T2 on commit 1faaeea (run RB-BLOCKS-ff-2, `python3 benches/blocks.py --corner ff`, model rows on the set that the run fitted) gives a jitter-transfer peaking of 1.12 dB against the stretch limit of 1 dB. Run FINAL-ff gave 0.98 dB on the cells before. The worst case is the 240.5 MHz reference in band 13 at half the oscillator noise, with lock code 140.5, counts 173 and 293, start code 146 and pump code 1 (α 0.098, bandwidth 4.75 MHz). At tt and ss the same change takes the peaking from 0.84 to 0.91 dB and from 1.12 to 1.03 dB (runs RB-BLOCKS-tt-2 and RB-BLOCKS-ss-2), and every other row that the blocks bench gives at nominal passives keeps its state at all three corners. The crossing at ss with the passives at their low end was not run on these cells.

## Cause

At ff the band table of these cells runs 0.8 to 2.3% slower than in FINAL-ff, and the target band's lock code rises from 135.2 to 140.3, so the counts that the trim reads and the pump codes that it picks shift. The trim's tables and centre were fitted on the parameter sets of runs FINAL (tests/cases), not on sets of these cells. The peaking turns on those discrete choices (tail-feed-matching.md), and the case above was not traced further.

## Fix

Not applied, and the cells are not in the repository. Should they be taken up again, the trim must be refitted (`python3 -m eldring.trim_fit`) on parameter sets written by blocks runs of these cells at tt, ss and ff (`--parameters-out`), and the bandwidth, peaking and lock-time rows run again on the refitted trim at all three corners.
