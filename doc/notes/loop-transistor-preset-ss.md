# Transistor run at ss not in lock at its step

At ss the transistor run was preset at code 80.42, interpolated from open-loop runs of the transistor ring at codes 80, 81 and 82 with vctl held at 0.3326 V, the settling run's mean. In the closed loop the ring ran about 0.75 LSB slow at that code. The phase error rose by 3.4 ps a cycle before the step and reached 33.5 ps, the decisions were all late, and the run printed prestep_imbalance 6 and prestep_drift_ps_per_cycle 3.39, so it gives no step response, static error or power. At tt the same preset held the drift to 0.6 ps a cycle.

vctl in the closed loop stood at 0.3338 V, 1.2 mV above the held value, which would make the ring faster, not slower, so the difference is not in vctl. A likely cause is vmid. It is preset to vdd/2 and settles towards its own DC value through 20 kΩ and 1 pF (about 14 ns at ss). The open-loop runs measure from 3.5 to 6 ns, before it has moved, and hold vctl at an absolute voltage, while the loop run lasts 100 ns. This was not confirmed in the time available. Presetting vmid to its DC value from an operating point, or holding vctl against vmid in the open-loop runs, would test it.

The cause was found in the balance runs themselves. A 16 ns open-loop run of the ss transistor core at code 81, with vctl held against vmid, gave 4.0055 GHz over 3.5 to 6 ns, 3.9970 GHz over 6 to 8.5 ns and 3.9965 GHz from 8.5 ns on. The tail voltage falls from 0.51 V to 0.484 V over the first 6 ns while the bias settles after power-up, so the old window read the ring about 1 LSB fast, and the preset came out 1 LSB low. vmid also starts about 1.6 mV above vdd/2 and decays over tens of ns, which does not change the frequency while vctl follows it but does when vctl is held at a fixed voltage.

The balance runs now measure from 6.5 ns, and they hold vctl against vmid at the mean difference that the settling run ends with (−0.21 mV at ss), which the settling run now probes. With these the ss balance came out at code 81.62 against 80.42 before, and the transistor run was in lock at its step (imbalance 0, drift 1.3 ps a cycle, static error 1.9 ps, alpha ratio 0.94, model difference 21.4%). That run took 1928 CPU s at a 3 ps step, over the 30 minutes.
