# Matching rows on the present cells

## What failed

The mismatch bench's first whole run at ss (run MISMATCH-ss, commit 4fa9da4, 20 seeds at 12 mV, schematic, bandwidth from the model) missed three rows. The worst adjacent-phase spacing error was 4.15 ps against 3 ps, with 12 of 20 samples over the limit. The DAC stepped back by up to 0.89 LSB, in 8 of 20 samples. The bandwidth after trim could not be printed, because the trim failed in 11 samples and the samples that lock spanned 0.81 to 13.47 MHz. Run CI-9 printed the same figures.

## Cause

Each device that must average is one instance and draws one offset. Trials with offsets on one cell at a time showed that the phase buffers' 1-fin first stage sets most of the spacing error, ahead of the ring's main devices. In the DAC the dump follower's single devices put the dump up to 71 mV from the tail, which reverses the first slice of a group or a carry, and three cells change switch and level device at 64, 128 and 192. The pump's cascaded single mirrors, the transconductor's diodes and the bias outputs spread gm·I_cp·R by 41% rms, and the trim sees only the DAC unit's frequency step. The bias, transconductor and DAC that feed the tail also spread the ring's frequency by about 6% rms.

## Fix

The cells are not changed yet. Repeated instances fix the spacing and the DAC rows in trials, but the first versions made the blocks bench cost 55 to 75% more CPU time. Leaner versions, with the ring at 158 devices, each buffer at 12 and the DAC at 433, gave 1.70 ps, 1.39% and 0.35 LSB over the same seeds. Each costs 4 to 17% more CPU time in the blocks bench. They still wait for the ring bench, the loop bench and the mismatch bench. The bandwidth row needs a smaller spread of the tail feed and of gm·I_cp·R first. A trim step that counts the proportional path's own step holds the corner sets in the model, but it holds no sample of the present cells.
