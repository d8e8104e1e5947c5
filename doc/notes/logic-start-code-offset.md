# Start code moved by a fixed offset

With the slope table in the trim, the model's lock time run at every reference from 225 to 275 MHz in 0.5 MHz steps and at four divider start phases found three start-ups at tt that never locked within 12 us (236 MHz at phase 12, 272 MHz at phase 0 and 274 MHz at phase 12).

The trace of the first shows the cause. The search chose band 7, whose lock code is 107.4, and the trim started the accumulator at 127, about 2.6% fast, with pump code 0. The proportional path alone settled for 16 cycles from an error of -3.1 ns but had only reached -2.2 ns, more than half the 4.24 ns reference period. There the BBPD samples the next divider edge and reads late while the PFD sees the divider early, so the 2^-1 gear raised the code to 159. The loop then sat in a false balance. The proportional path held a mean error near -2.8 ns against a code about 6% fast, a cycle slipped about every 48 cycles, and the decisions reversed often enough for every gear to end on reversals. Tracking never saw a window that could raise lock.

The square law through the two trim counts lands up to 30 codes above the lock code at tt and up to 36 at ss, because the tuning curve bends more than a square root. That offset is mostly shared by all bands at a given interpolated code, so the trim now adds a fixed offset from a table of 32 entries indexed by the interpolated code, fitted together with the slope table at tt by `python3 -m eldring.trim_fit`. The slope table is then indexed by the corrected start code. The start code now misses the lock code by -4.5 to 9 codes at tt, -1 to 16 at ss and -8 to 7 at ff for lock codes 32 to 223. The trim takes one reference cycle more.

Every start-up of the same sweep (404 at each corner) then locked, the slowest in 4.17 us at tt, 4.29 us at ss and 4.00 us at ff (build/model_every_tt, build/model_every_ss and build/model_every_ff, `python3 benches/blocks.py --model tests/cases/model_tt.json --every-phase`).
