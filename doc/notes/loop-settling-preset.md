# Settling run preset several LSB from its balance

The first settling runs at tt and ss never balanced. Every one of the 40 bang-bang decisions was the same, the code was still slewing at the end, and the phase error stood at 55 to 200 ps. The preset, meant to be one LSB below the run's own balance, was 6 to 8 LSB above it. It had been taken from the DAC's code table at one tail voltage, scaled to the tail currents of the fit run by a straight line. The DAC loses current as v(tail) rises from 0.42 to 0.54 V over the codes, so that line was 10 to 17 µA off between the fit's codes, about 7 LSB.

The balance is now found from the currents that the settling run's own ring sees. A short transient steps the transistor DAC and transconductor, fed with the bias currents of the bias operating point, through the codes near the estimate into the fitted ring load, and the code whose current puts the fitted ring on target is interpolated from them. At tt this gave code 112.2, where the failed run's code had been heading (112 to 113 at its end). Operating points with the behavioural load were tried first and did not converge within 10 CPU minutes, so a transient with 0.5 ns per code is used. The first eight decisions of the settling run also take the 2^-1 gear, so a preset error of a few LSB is still removed before the step.
