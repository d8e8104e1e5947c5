# Transistor run at ss not in lock at its step

At ss the transistor run was preset at code 80.42, interpolated from open-loop runs of the transistor ring at codes 80, 81 and 82 with vctl held at 0.3326 V, the settling run's mean. In the closed loop the ring ran about 0.75 LSB slow at that code. The phase error rose by 3.4 ps a cycle before the step and reached 33.5 ps, the decisions were all late, and the run printed prestep_imbalance 6 and prestep_drift_ps_per_cycle 3.39, so it gives no step response, static error or power. At tt the same preset held the drift to 0.6 ps a cycle.

vctl in the closed loop stood at 0.3338 V, 1.2 mV above the held value, which would make the ring faster, not slower, so the difference is not in vctl. A likely cause is vmid. It is preset to vdd/2 and settles towards its own DC value through 20 kΩ and 1 pF (about 14 ns at ss). The open-loop runs measure from 3.5 to 6 ns, before it has moved, and hold vctl at an absolute voltage, while the loop run lasts 100 ns. This was not confirmed in the time available. Presetting vmid to its DC value from an operating point, or holding vctl against vmid in the open-loop runs, would test it.
