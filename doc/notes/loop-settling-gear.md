# Settling run rings in the 2^-4 gear

With its preset within 0.15 LSB of balance, the settling run at tt still ended 14 out of balance over its last 20 decisions (17 late, 3 early). It used the 2^-1 gear for eight decisions and the 2^-4 gear after them, as the first loop bench did. The phase error did not settle after the 40 ps step. It swung from −56 ps to +21 ps and back through zero about 19 cycles later, and the code moved by a whole LSB each way.

The cause is the integral path's step against the proportional path's time constant. With alpha near 0.15 the phase error lags a change of frequency by about seven cycles, and in that time the 2^-4 gear moves the code by about 0.4 LSB past balance, which at about 6 MHz per LSB holds a standing error near 20 ps. The integral path is underdamped in this gear, and its ringing outlasts the run. The plan's tracking gear is 2^-10, and the 2^-4 gear serves only in acquisition.

The settling run now starts one LSB low in the 2^-4 gear for 18 decisions, which makes the integral correction, and continues in the 2^-7 gear, whose step is eight times smaller. The 40 ps step is taken at cycle 20, after the gear change, so that the early decisions that it causes move the code by only about 0.06 LSB.
