# Preset code one LSB away from where it was meant to be

The loop bench presets the accumulator one LSB below the balanced code, so that the integral path must visibly move the code back. In the first locked run at tt the code did not move (the mean over the last 20 cycles was 0.15 LSB below the preset). The balanced code had been interpolated linearly between codes 0, 128 and 255, and the ring's frequency bends with tail current (beta of about 0.57), so the estimate was about one LSB high and the preset landed on the true balance.

The bench now refines the estimate from two further runs one LSB either side of it. Two codes close together are used, not a wider pair, because the DAC has steps of up to 3 LSB at its unary carries.
