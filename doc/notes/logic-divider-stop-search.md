# Band search after the divider stops

With the trim's new range the logic bench's divider_stop case failed: after the ring and divider had stopped for 100 reference cycles in lock, the loop never locked again. The sequencer left tracking as soon as the lock detector reported the divider stopped and went straight through start-up into the band search, so the first windows counted no edges at all and the binary search kept band 4 at tt, far too fast for the target. The earlier trim accepted band 4 with its lock code near the bottom of the DAC, where the bandwidth would have been above 8 MHz, and the case passed. The new range rejects that trim, so the sequencer set cal_fail.

A stop in acquisition or tracking now takes the sequencer to a state of its own (9), with the pump path off and the accumulator held, and the lock detector kept watching so that it can see divided edges again. When they return the sequencer starts up and searches as after reset. The sequencer testbench holds the stop for 40 cycles and checks the state, the pump path and the release, and the logic bench's divider_stop case relocks in 3.08 us (build/logic_bench2).
