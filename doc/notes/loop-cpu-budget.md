# Loop bench over its CPU time at tt and ss

The loop bench is held to 30 CPU minutes a corner, by count of simulated cycles. Its final runs took 1808 CPU s at tt and 1794 s at ss, both just over, with the three corners run side by side. The shares at tt were as follows.

| part | what is simulated | CPU (s) |
|---|---|---|
| band search | two 5 ns ring runs at code 128, bands 0 and 8 | 70 |
| tuning run | 11.4 ns at the chosen band, five codes, tail current read | 70 |
| block figures | bias point, preset transient, 30 DAC codes, transconductor, pump, resistor, BBPD | 45 |
| settling run | 50 reference cycles, behavioural ring and divider | 740 |
| balance runs | two 6 ns open-loop runs with vctl held | 75 |
| alignment run | the loop deck without reference, to the first divider edge after 3 ns | 40 |
| transistor run | 24 reference cycles of the whole core | 770 |

The settling run is not much cheaper per cycle than the transistor core (about 15 CPU s a cycle against 32), because the DAC, with 224 devices, and the other blocks kept in transistors hold most of the devices, and both runs are held to a 3 ps step by the solver (loop-settling-timestep.md). A collapse adds a repeat at a finer step. At ff the settling run collapsed at 3 ps and at 2 ps, and its repeat at 2.5 ps took the corner past 30 minutes.
