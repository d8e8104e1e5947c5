# dac: testbench method

The testbench takes one operating point a code, with two copies of the DAC side by side: one with the tail at its operating level (0.496 V, the target band at code 128 at every corner) and one at the highest level that the ring reaches at the corner (band 0 at code 255). A first operating point with a bias cell feeding each copy gives the bias's output current, a current source then takes its place and the bias's supply is turned off, and the 256 codes follow. With source stepping alone (as the blocks bench's table does) this cost 8 CPU minutes at ss, but at tt and ff three points failed to converge, so the testbench keeps the solver's default gmin stepping, which took about 16 CPU minutes at tt and 25 at ff.

A DC sweep of the code stopped at code 101 with "timestep too small", because every code is a discontinuous jump of the decode. An operating point a code with the bias cell left in the loop took about 3 s a point, because the bias has more than one DC solution. A gear transient with 20 ps steps aborted in the bias at 3.8 ns.

A transient that steps the codes 200 ps apart reads the unary changes wrongly, because the split node and the drain of the new split cell take about 300 ps to settle. At ss it gave steps from -6.7 to 8.9 LSB where the operating points give 0.82 to 1.03 LSB, with the same full scale (528 uA). In the loop the code changes once a reference cycle, so that settling is not seen there.

With an ideal current feed the solver can land on a second solution in which the gate line collapses (dac-reference-replica.md). The testbench records the lowest gate-line voltage over its points and fails below 0.15 V.
