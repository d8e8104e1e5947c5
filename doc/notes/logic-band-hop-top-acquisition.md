# Forced lock near the top of the DAC

band_hop_top forces the band one slower than the search would choose, at a reference that puts the lock code at 244, and expects a lock within 5 us. On the regenerated tt set it never locks. The gain trim starts the accumulator at 243, one code from the lock code, so the start code is not at fault.

The cause is the phase at the end of the settle phase. When the integral path is released the divider still lags by 1.27 ns of a 3.55 ns period, and the proportional path alone cannot remove that within 16 periods, because near the top of the DAC the ring gives only 2.4 MHz per LSB against 6.4 at mid code and the proportional kick scales with the same local gain. Every decision in the 2^-1 gear is late, the code climbs half an LSB per period and reaches 255 after 24 decisions, before the phase error turns. A code at an end in acquisition is a calibration failure by design, so the sequencer sets cal_fail and stops. The same 11 codes of room were enough on the provisional sets, whose tuning curve was steeper near the top.

Moving the forced lock code down does not give a robust case. A lock code of 236 locks in 2.38 us, but 240 and 227 miss the 5 us limit without touching an end. In those runs the first and second gears each time out after 64 decisions without three reversals and leave 1 to 2 LSB of error, which the tracking gear closes at 1/1024 LSB per period. Letting acquisition ride the end until its gear finishes makes the 244 case lock in 4.87 us, but it does not help at 227.

The underlying limit is in the gain trim. The pump is chosen from the count difference between codes 16 and 240, which is the mean slope of the band. On band 7 at tt that mean is 7.0 MHz per LSB, while the slope at code 244 is 2.4. Near the top of a band the integral and proportional gains are therefore well below the values the gear lengths were set for. The case is left failing with its original forced code until the pump choice or the gear lengths account for the local slope. Only a forced band can put the lock code there, since the search keeps it within 7.6% of mid code, which is roughly codes 91 to 177 at tt.
