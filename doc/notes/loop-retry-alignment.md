# Transistor run out of step with its alignment after a collapse

The ff loop bench of the first whole CI run stopped with "23 cycles paired of 24". Its transistor run had collapsed at 3 ps and 2.5 ps and finished at 2 ps, while its alignment run had been made at 3 ps. The divider's phase at its first edge depends on the time step of the run from power-up, so at 2 ps the divider met the first reference edge 2 ns early, half a reference period, and one cycle could not be paired.

The alignment is now part of each attempt. The transistor run and its alignment run are made at the same step, and a collapse of either repeats both at the next finer step.

The ff run of the mended bench then showed a second effect: at 2 ps the alignment run stopped on a time-step collapse at its very last time point, after the divider edge that it reads. That case keeps the waves written up to the stop. The transistor run may now also fall back to 1.5 ps. No ff run of the bench with both changes has finished yet.

The first repeat of a collapsed transistor run now keeps its maximum step and is held finer only around the reference edges (loop-timestep-collapse.md). The step before the first reference edge is then unchanged, so that repeat reuses its alignment run. Repeats at a finer step are aligned again as before, and an alignment run that collapses skips the repeats at its own step.
