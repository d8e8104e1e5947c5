# dac: DC sweep of the code

The first testbench swept a DC source through behavioural code sources and read the tail current at each point. With the transistor decoder the sweep stopped at code 101 with "timestep too small" on ib_dac, because every code is a discontinuous jump of the decode nodes that the DC solver has to take from the previous point. The testbench now steps the code bits with pulse sources through the source resistance, 200 ps a code, in one transient, and averages the tail current over the second half of each dwell. The same run gives the settling of every upward step, and a second copy of the cell in the same deck is driven through the listed carries in both directions.
