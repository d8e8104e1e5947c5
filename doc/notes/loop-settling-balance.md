# Settling run ends out of balance

The settling run must end with its late and early decisions within 4 of each other over its last 20 cycles. Three schemes were run before the loop resistor was raised from 4 to 6 kΩ, and none met it, although the phase error itself settled. With 6 kΩ the last scheme meets it at tt and not at ss.

| run | gears | preset error | last 20 cycles | imbalance |
|---|---|---|---|---|
| tt, 40 cycles, step at 10 | 2^-1 for 8 decisions, then 2^-4 | 0.1 LSB | error swinging −11 to +21 ps | 14 |
| tt, 48 cycles, step at 18 | 2^-4 for 16 decisions, then 2^-7 | 0.1 LSB | error +1 to +6 ps, largest 6.3 ps | 20 |
| ss, 50 cycles, step at 20 | 2^-4 for 18 decisions, then 2^-7 | 0.2 LSB | error +1 to +8 ps | 20 |
| tt, 6 kΩ, as above | 2^-4 for 18 decisions, then 2^-7 | 0.1 LSB | error −9.0 to +1.5 ps | 2 |
| ss, 6 kΩ, as above | 2^-4 for 18 decisions, then 2^-7 | 0.2 LSB | error +0.8 to +7.6 ps | 20 |

In the 2^-4 gear the integral path rings (loop-settling-gear.md). In the 2^-7 gear it no longer rings, but the code that the 2^-4 gear leaves is 0.1 to 0.2 LSB from balance. At about 40 ps of standing error per LSB, that holds the error 3 to 8 ps above the detector's decision point, beyond the ±2.5 ps ripple of the sigma-delta truncation, so every decision is late. The 2^-7 gear removes 0.1 LSB in about 13 decisions only once the error has decayed after the step, and the run ends first.

A run long enough for the 2^-7 gear to finish would cost about 15 CPU seconds a cycle more, and the bench is already near its 30 CPU minutes. The remaining options are a preset within 0.05 LSB of the run's balance, or a gear change on a reversal of the decisions as the logic's acquisition makes it.
