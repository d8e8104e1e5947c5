# DAC code table from operating points

The blocks bench needs the DAC's current at all 256 codes, both for the largest step and for the loop model's tuning table. A transient that counts through the codes with a 200 or 300 ps dwell gave steps from -0.36 to 2.3 LSB at tt, where operating points give 0.90 to 1.06. The reference line ib_dac and the DAC's internal bias nodes recover from each switching kick over about a nanosecond, which the dwell does not wait for, and trap integration leaves an alternating capacitor current of about 1 uA after each step. A 1 ns dwell would cost about five times the CPU time of the operating points.

Each operating point of the DAC with the bias cell took 0.9 s, because ngspice fell back to dynamic gmin stepping at every code, and a DC sweep did the same. One point with an iteration limit of 30 converged to a different solution of the bias, at -18 uA instead of +1.7 uA. The table is therefore taken with the reference line held at the voltage that the bias gives it in one operating point of the bias with all its loads, which is the same at every code in DC since only the reference diode draws from the line. Source stepping alone (gminsteps=0) then takes about 0.28 s a code, and the whole table about 71 s at tt.

Source stepping alone failed to converge at 3 of 256 points of the DAC's own testbench at tt and ff, where the reference is fed by a current. A failed point leaves the previous point's vectors in place, so a table taken with gminsteps=0 that reports any failed solution is discarded, and the table is then taken again with ngspice's default fallbacks, at about three times the CPU time.
