# Fitted alpha off by half at ss

The ss transistor run at 3.5 ps was in lock at its step, but its fitted alpha came out at 0.075 against the model's 0.142, a ratio of 0.53, with an rms residual of 1.5 ps. The run at 3 ps had given 0.133 from cycles that look much the same.

The fit regressed each cycle's error on the code sampled after that cycle's falling edge. The code changes at the falling edge, so from one reference edge to the next the ring runs half a period on the previous code and half on the new one, and with a code that dithers between two values every cycle the fit could trade alpha against the code's gain. fit_alpha now takes the code in force before the first cycle and uses the mean of the two codes for each period. Refitted from the same cycles, the ss run at 3.5 ps gives 0.128 (ratio 0.90), the ss run at 3 ps 0.130 (0.91) and the last tt run 0.150 (0.93), each with a residual near 0.4 ps, and a code gain of 6.6 to 8.0 ps a cycle per LSB, close to the DAC step that the balance runs measured (6.4 to 7.8 MHz per LSB, 6.4 to 7.8 ps a cycle).
