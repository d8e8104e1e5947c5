# Start code on a curved tuning line

With the regenerated model sets the lock at ss and 225 MHz took 5.0 to 5.3 us, over the 5 us the specification allows. The accumulator started 27 to 32 LSB away from the lock code at ss, so the 2^-1 gear slewed through all of its 64 decisions without a reversal and the later gears were left to finish the approach.

The cause was the start code itself. It came from a straight line through the trim counts at codes 16 and 240, but the DAC now covers 35 to 50% of the frequency and the ring's frequency grows roughly as the square root of its tail current. The tuning curve therefore bends between the two trim points, and a straight line through them lands well above the lock code in every band the search picks.

The gain trim now interpolates in the square of the count. The start code is 16 + round(224 * (256^2 - count_low^2) / (count_high^2 - count_low^2)), rounded half up in integers and clamped to the DAC, and the trim still fails when the unclamped value falls outside 0 to 255. The RTL takes the square of each count from one squarer on the measured count and divides with the same restoring divider as before, widened to 30 quotient bits. The trim is ten reference cycles longer as a result. eldring.model.start_code follows the same integers, and the calibration test compares the two over 477 count pairs.

On the regenerated sets the start code now misses the lock code by 14 to 26 LSB instead of 26 to 33. The curve still flattens near the top of the DAC faster than a square root would (band 7 at tt falls from 6.4 MHz per LSB at mid code to 2.4 MHz per LSB at code 244), so part of the error remains. The worst lock time over 225, 250 and 275 MHz and four divider start phases is now 3.74 us at tt, 3.59 us at ss and 3.89 us at ff, against 4.35, 5.31 and 3.74 us before.

The logic bench goes from 9 to 4 failed cases. start_far_from_mid, hold, band_hop_top and band_hop_bottom fail in the same way with either start code. The first expects a lock 70 codes from mid for a 7.6% band offset, which the wider tuning range of the regenerated tt set places only 37 codes from mid. The hold and band hop cases expect cooling to lower the frequency, while the regenerated sets have a drift of -3.5e-4 per kelvin, so the code moves the other way. band_hop_top also sees no forced lock within 5 us at code 244, although its start code lands one code from the lock code.
