# Settling run stalls and collapses on its time step

The first settling run (behavioural ring and divider, every other block in transistors) stopped with "timestep too small" 13 ps after the first ref_clk edge at a 4 ps maximum step, with node ref named as the trouble. Its rerun at 2 ps ran for over 20 CPU minutes without reaching the end of 60 reference cycles.

Two causes were found. The behavioural ring kept its phase on a 1 F capacitor charged by a current equal to its frequency (about 4e9 A), and the node reached hundreds of volts, which left the matrix badly scaled and the solver crawling in femtosecond steps once the detectors switched. The phase is now kept as its excess over a fixed frequency times time, on a 1 pF capacitor, so the node stays within a few volts and its current is a few microamperes. The collapse itself comes from the transistor blocks, not the model. With the oscillator replaced by fixed sources the deck still collapses at any maximum step from 4 ps up, during the supply ramp or where the divider edge meets ref_clk, naming node ref or a parasitic node of a kit inverter.

The settling run therefore uses the same 3 ps maximum step as the transistor runs. Its cost is about 10 ms of CPU per time point, against about 24 ms for the whole core, because the DAC (224 devices) and the other blocks kept in transistors hold most of the devices.
