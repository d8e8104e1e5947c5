# Ring latch-up with weak cross-coupled pairs

The four stages form one loop of eight inverters (p0, p5, p2, p7, p4, p1, p6, p3), which has a DC state with p0, p2, p4 and p6 high and the odd nodes low, so every complementary pair sits at the same level.
In an early sizing (main inverters of 20/24 fins), cross-coupled inverters of 0.3 and 0.4 of the main strength held that state. A start from it (forced with .ic, one node offset by 1 mV) was still latched after 8 ns at tt in band 15.
At 0.5 of the main strength the state took about 1.6 ns to decay at tt, which leaves little margin for ss or mismatch.
The cross-coupled inverters were set to 0.7 of the main inverters (18/22 fins against 26/32). The ring bench now releases the exactly latched state into correct eight-phase oscillation within 0.45 ns in band 0 and 1.4 ns in band 15 at tt (2.2 ns at ss, 1.0 ns at ff).
Against the 0.5 ratio this costs about 7% of frequency, which the capacitor values absorb, and it leaves beta unchanged.
