# Model and transistors part after the step at tt

The transistor run at tt (loop resistor 6 kΩ, 2^-4 gear) and the model's step response from the same error before the step differ by up to 11.5 ps, 28.7% of the 40 ps step, against the specification's 20%. Their proportional gains agree (alpha fitted from the transistor run 0.174, the model's 0.162 from the bench's own gm, pump current, resistor and dF/dI), and the first cycles after the step agree within 4 ps. They part from the fifth cycle on. The transistor error overshoots to +15.8 ps and stays above +9 ps to the end of the run, while the model's overshoot peaks at +11.4 ps and it returns sooner.

The difference comes after the error has crossed zero, where the integral path acts. The 2^-4 gear moves the code by a sixteenth of an LSB a decision, and the DAC step near the lock code measured 7.8 MHz per LSB in the transistor ring, against the slope of the model's table there, which is taken from the fitted ring at the preset run's currents. Which of the two accounts for the rest was not established. The transistor run ends 16 cycles after the step, so the comparison covers those 16 cycles and not the 40 that the model agreement row names.
