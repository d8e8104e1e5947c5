# Settling run unsettled after the junction areas

A whole CI run of commit 9b2a91d (run CI-4, stopped after its loop bench's settling runs) gave settling runs that ended at cycle 60 with their last 20 decisions 10 early at tt and 18 late at ss, so every loop row at tt and ss failed. ff balanced at cycle 50 with an imbalance of 4.

At ss the first 3 of the 18 decisions in the 2^-4 gear were early, so that gear raised the code by only 0.75 LSB from its preset one LSB low, and the 2^-7 gear had about 0.3 LSB left to make up at 1/128 LSB a decision. The divider's first edge is placed 12 ps after the reference buffer's expected delay, which the bench held at 15 ps, while the buffer with junction areas takes about 21.7 ps at tt and 27.4 ps at ss. At tt the 40 ps step was followed by 35 early decisions, which lowered the code by 0.27 LSB before it turned, and the window of cycles 41 to 60 still held 15 early decisions.

The expected buffer delay is now 22 ps, so the first edge leads every acquisition decision late at ss too, and the settling run may go on to cycle 70. It still stops at the first balanced window from cycle 50, so a run that balances early is no longer than before.
