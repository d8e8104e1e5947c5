# Junction areas on every device

No device of the project had junction capacitance. BSIM-CMG takes the source and drain junction areas and perimeters (asej, adej, psej, pdej) from each instance and sets them to 0 when they are not given, and no cell gave them. The kit's model cards keep the BSIM-CMG junction coefficients at their defaults of 5e-4 F/m² and 5e-10 F/m, so every schematic figure was optimistic, most of all at the ring's phase nodes, which carry 99 drain fins each.

The geometry is now stated once, in netlists/junction.sp, which spice.netlist() puts ahead of every netlist it returns, under signoff and while designing. Each source and drain is a rectangle nfin fin pitches (27 nm) wide and one contacted length (54 nm gate pitch less the 20 nm gate, 34 nm) long, with the whole rectangle's perimeter. Every device line of the cells, the netlists, the bench decks and the stand-in devices of eldring/characterise.py writes `asej={sd_area(N)} adej={sd_area(N)} psej={sd_perimeter(N)} pdej={sd_perimeter(N)}` with its own nfin N, and tests/test_junction.py fails on any line that does not. `python3 -m eldring.junction FILE...` writes the areas into device lines that lack them. A deck without the rule stops ngspice with an undefined parameter, so no path can run without it. The perimeter term dominates, at about 0.027 fF a fin at zero bias.

The reference buffer's delay at tt rose from 16.4 to 20.7 ps (build/sim/ref_buffer_tt_bare and build/sim/ref_buffer_tt). The blocks bench was run at each corner with the areas in build/junction/tt, build/junction/ss and build/junction/ff (schematic), and the oscillator rows hold without a change to the ring or its bank.

| row | limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| lowest frequency (GHz) | ≤ 3.6 | 1.73 | 1.65 | 1.24 | 1.18 | 2.58 | 2.44 |
| highest frequency (GHz) | ≥ 4.4 | 8.18 | 6.88 | 5.80 | 4.88 | 10.69 | 9.06 |
| worst band overlap (%) | ≥ 3 | 37.2 | 41.3 | 22.3 | 25.1 | 42.3 | 47.2 |
| worst phase spacing error (ps) | ≤ 3 | 0.39 | 0.40 | 0.54 | 0.51 | 0.32 | 0.33 |
| oscillator periods | ≤ 600 | 491 | 465 | 424 | 407 | 583 | 549 |

The figures before are those of runs BLOCKS2. The top band at ss is now 11% over its limit. An extracted ring may run at 0.45 to 0.8 of its schematic, which this margin does not cover, so the range needs another look once layout exists.

The target band moved down by one to two bands at every corner (5, 1 and 12 at tt, ss and ff). The PFD reset pulse grew from 36.3, 48.6 and 29.2 ps to 51.1, 70.2 and 39.8 ps. At ff the model's jitter-transfer peaking reached 1.002 dB against the stretch limit of 1 dB, in the 225 MHz case in band 14 where the trim picks pump code 1 (α 0.112), one code below the case with a count error of −1 (0.84 dB). The row is left listed for the trim.
