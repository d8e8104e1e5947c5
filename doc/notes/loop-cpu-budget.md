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

The solver stays at its maximum step for 98% of the time points of both long runs (ss, 3 ps: 68088 points over 202 ns in the settling run and 33987 over 101 ns in the transistor run), so the cost of a loop run goes as the inverse of that step. After the ss preset was mended (loop-transistor-preset-ss.md) the ss bench took 1928 CPU s at 3 ps, of which the in-lock transistor run took 836 s against 730 s for the run that drifted out of lock, because an alternating code switches the DAC every cycle.

A 3.5 ps maximum step for every deck was tried, about 71 steps a ring period, with the balance, alignment and loop runs all at the same step, because the trapezoidal rule's phase error in the ring moves its frequency by a few 1e-4 and the preset is only right where the balance runs and the loop run share it. The ss bench then took 1621 CPU s. Its settling run did not settle at 50 or at 56 cycles (loop-settling-balance.md), the tt settling run at 56 cycles did not either, and at ff nearly every deck collapsed at 3.5 ps (loop-timestep-collapse.md). The bench was returned to 3 ps. What was kept is the single balance run with the code stepped at 8.5 ns and measured again after 0.6 ns, which saves about 6 ns of simulated time, about 40 CPU s. With it the final 3 ps runs took 1717 CPU s at tt and 1704 s at ss (the ss run with two separate balance runs had taken 1928 s, part of which was load on the machine). ff stays over 30 minutes.

## Runs side by side

The bench holds one simulation slot for its life (eldring/slots.py) and takes more only while they are free. The two band-search runs go side by side with the resistor and BBPD benches, which need no tail voltage. Once the bias point is known, the settling run's preset transient, the DAC table, the transconductor and the pump go side by side. Each run has its own folder and the same deck as before, so the figures are those of the serial bench. The rest is a chain. The balance runs hold vctl at the settling run's own offset from vmid (about −0.2 mV, which moves the balance code by 0.13 LSB) and start from its code, the alignment run needs the balance code, and the transistor run needs both and the settling run's delay and static error.

The tt bench with these changes (build/loop3/tt_1) printed every figure of LOOP-tt and took 1984 s of wall time for 2029 CPU s, with the other helpers' runs on the machine. Its simulations were the same as in LOOP-tt (1717 CPU s), and its transistor run alone took 892 CPU s against 642 s there, so the CPU time of a run moves by up to 40% with the load on the machine. The side-by-side parts saved about 55 s of wall time.

The ff bench with the balance stop and the windows held from the first attempt (build/loop3/ff_1 and ff_2, the same figures) took 2653 and 2109 CPU s, 2624 and 2081 s of wall time, with no collapse. Its settling run has 13% more time points than the tt one over the same time and its transistor run 16% more, from the windows, and each point costs more at ff. The same code took 2029 and 1849 CPU s at tt (build/loop3/tt_1 and tt_2) and 1927 and 1711 s at ss (ss_1 and ss_2), each printing the figures of LOOP-tt and LOOP-ss. ff is still over 30 CPU minutes, and tt and ss are over or near it with the machine loaded.

