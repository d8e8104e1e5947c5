# Oscillator runs stop at a 5 or 6 ps time step

The blocks bench sizes each oscillator run's maximum time step from the band's expected frequency, 50 steps a cycle. At tt, band 8 stopped with "timestep too small" at 5 ps and at 6 ps, 1 to 5 ns into the run, with the internal drain node of the kit inverter that drives band0 named as the trouble node. Band 15, whose bank switches are all on, ran through at 6 ps. The same deck also stopped with gear integration, with KLU off, with rshunt, with cshunt and with a larger iteration limit, so the cause is not the integration method. It follows the floating bank nets of the off switches, which the band nets see through the switch gates, and the kit inverter's parasitic network behind the band net, whose capacitances are a few attofarads.

The step was then capped at 4 ps, which ran band 8 at tt through. With the ring and DAC revised later, the grouped runs at 4 ps collapsed about 2.6 ns after power-down release in band 15 as well as in the others, so the cap is now 3 ps. A run that still collapses is repeated at three quarters of its step, at most twice, and the simulated time of a collapsed run counts in the bench's period total.
