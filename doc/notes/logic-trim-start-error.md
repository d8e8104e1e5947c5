# Forced band with the lock code near the top of the DAC

The band-hop case first forced a band on which the target locks at code 252 and failed with cal_fail before lock. The gain trim put the accumulator at code 249, and the 2^-1 gear, with every decision late, reached code 255 within eight decisions. A code at an end during acquisition is a calibration failure by design, so the logic behaved as intended. The start code comes from two counts over 128 reference cycles, and one count is about 4 codes at the present DAC span, so a start code can be off by up to about 8 codes. A band whose lock code lies within about 10 codes of an end cannot be acquired. The search keeps the lock code within about 7.6% of mid span (about 80 codes), which leaves that margin, and only a forced band can fall in it. The case then forced the band at a lock code of 244. With the measured DAC table that code is no longer acquired either (doc/notes/logic-band-hop-top-acquisition.md).
