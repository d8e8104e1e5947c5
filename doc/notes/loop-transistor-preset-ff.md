# Transistor run at ff preset a quarter LSB high

The ff transistor run of run CI-2 was preset at code 143.679 and made only early decisions before its step (prestep_imbalance 6), while its error fell from −0.3 to −3.1 ps and its code came down by half an LSB. A fit of e[n+1] = (1 − α) e[n] − K (c[n] − c_lock) to its 24 cycles puts the loop's own balance at 143.425, 0.25 LSB below the preset, and the same fit over single cycles gives 143.35 to 143.47 from the first cycle on, so the offset held for the whole run. The same fit of the tt and ss transistor runs puts the preset 0.045 and 0.051 LSB above their balance, and both were in lock at their steps.

Two runs of the ff core at code 143 with vctl held 0.19 mV below vmid and no reference gave 3.99576 GHz from 4.5 to 40 ns at a 3 ps maximum step, with no drift after the first 4.5 ns, and 3.99661 GHz at 2.5 ps. The ring is 0.85 MHz faster at the finer step, 0.13 LSB at 6.41 MHz per LSB, because the trapezoidal rule's phase error depends on the step. The CI-2 transistor run had collapsed at 3 ps and was finished at 2.5 ps, but its balance runs were made at 3 ps.

The rest is common to every corner. The balance runs hold vctl at the settling run's mean offset, which carries the pump current of its mean error (−3.4, −3.0 and −4.6 ps at tt, ss and ff), while the fit's balance is taken at zero error. At R I_cp / T_ref per ps (0.031 mV at tt, 0.032 mV at ss and ff) and the transconductor's gain, that accounts for 0.07 LSB at tt and ss and about 0.10 LSB at ff, within 0.03 LSB of the offsets found at tt and ss. At ff the two causes give 0.23 of the 0.25 LSB.

The recursion fitted to the three transistor runs was started from errors of −4 to 0 ps with the decision point moved by up to ±1 ps. With the preset up to 0.15 LSB above balance, 68 to 100% of those cases keep the prestep imbalance within 4 and the drift within 2 ps a cycle at each corner. From 0.2 to 0.3 LSB above balance, 0 to 24% do at ss and ff. Two changes follow.

1. The ff decks are held finer around the reference edges from their first attempt (loop-timestep-collapse.md), so the transistor run is not repeated at a finer step as a rule.
2. When the transistor run is repeated at a finer step, its balance runs are repeated at that step too, and the run is preset from them.

A balance run with the loop filter fed the settling run's mean pump current (−40 nA), instead of vctl held against vmid, gave 143.62 against 143.66, because the current sets vctl 0.13 mV below vmid rather than 0.19 mV. The reference running through the detectors with the pump off moved the open-loop ring by 0.1 MHz (0.016 LSB). Neither was kept.

## State

The ff bench with both changes (build/loop3/ff_1) made its transistor run at 3 ps without a collapse. It was preset at 143.663, the fit of its cycles puts its balance at 143.520, 0.14 LSB below, and it was in lock at its step with a prestep imbalance of 4 (5 early decisions and 1 late) and a drift of 0.91 ps a cycle. That is at the row's limit. The preset is still 0.1 LSB further from balance at ff than at tt and ss, mostly from the settling run's larger mean error (−4.0 ps). Holding vctl at the settling run's offset less the pump current of that error would take about 0.07 to 0.10 LSB off the preset at every corner. The recursion does not show it to be better at tt and ss, where the present preset lies 0.05 LSB above balance, and it was not run.

