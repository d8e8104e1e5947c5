# Ring frequency after a large code step

The first grouped oscillator runs measured each code over the last two periods of a segment of about four periods, one period clear of the code change, and stepped from code 255 straight to code 0. With the DAC's full scale raised to about 700 uA at tt, the ring's period took about three periods to settle after such a step (at tt in band 3, 226, 258 and 264 ps against 261 ps settled), and the spacing error of the code-0 segments read up to 3.1 ps against 0.3 to 0.7 ps at the other codes, which would have failed the spacing row on the bench's own timing.

Each segment then started with 0.5 ns of settling before its measured periods, and the codes ran 255, 128, 0 in one band and 0, 128, 255 in the next, so no step was larger than half the DAC's range and a band change happened at a fixed code. The readings after those steps of half the range had still not settled, and the segment plan was changed again (blocks-band-settling.md).
