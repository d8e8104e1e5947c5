# Sign of the temperature drift in the hold and band hop cases

The hold and band hop cases assumed that cooling lowers the ring's frequency. The regenerated sets have a drift of -3.5e-4 per kelvin at tt (-6.1e-4 at ss, -1.5e-4 at ff), so cooling raises it. In hold the 5 K step moved the code down by 1.17 LSB and the check for a rise failed. In band_hop_bottom the 40 K step moved the code towards the top, and it would not have reached code 0 in any case, since the steep bottom of the DAC needs about 118 K of drift to cover the 12 codes from the forced lock code.

Both cases now take the direction of the step from the sign of drift_per_kelvin, so hold always slows the ring and still expects the code to rise by at least a quarter LSB. The band hop cases take the size of the step from the table as well. The step moves the frequency 1.5 times as far as the distance from the forced lock code to the end code, and never less than 40 K. On the tt set this is a 178 K step for the bottom hop, which is beyond the real temperature range, but the case tests the hop and the relock rather than the drift. hold and band_hop_bottom now pass.
