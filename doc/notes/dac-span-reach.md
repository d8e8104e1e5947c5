# dac: span for the reach at the slow corner

A target between two bands' mid-code frequencies, with the search's one count sending it to the farther band, must still have the larger of the 0 to 100 °C drift and 3% of frequency in DAC reach on either side. At ss the targets fall in the fastest bands, whose steps are about 12.6%, and the short side is the upper one, because the ring's frequency goes as the square root of its current and the DAC and fixed source both lose current as the tail rises towards 0.54 V.

| attempt | fixed source | DAC cell | ss span, band 2 | ss upper half | ss reach |
|---|---|---|---|---|---|
| first DAC (build/dac/base) | 288 fins | 14 fins, diode reference | 20.5% | 8.7% | 1.3% |
| 1 (build/dac/r1) | 416 fins | 16 fins, 8/7 ib_dac | 18.3% (band 0) | 7.2% | not computed |
| 2 (build/dac/r2) | 384 fins | 16 fins, 1.6 ib_dac | 25.5% (band 1) | 9.3% | about 1.6% |
| 3 (build/dac/r3) | 368 fins | 16 fins, 2 ib_dac | 30.1% | 10.5% | about 2.5% |
| 4 (build/dac/r4) | 336 fins | 20 fins, 2.5 ib_dac | 35.3% | 11.6% | 4.9% |

The first attempt only made up for the transconductor, which now sinks about 20 uA at rest where it used to source about 110 uA. Scaling the DAC alone moved the upper half little, because its extra current is lost at the top codes. The upper half grows once the fixed share of the ring current falls as the DAC grows, since the same current step is then a larger fraction of the mid-code current.

The same cell ratio gives 46% of span at tt and 50% at ff, where the supply leaves the DAC and the fixed source in saturation, so the DAC step near the target band is about 7.6 MHz at tt and 8.6 MHz at ff against 3.95 MHz before. Band 0 at code 255 reaches 10.6 GHz at ff, which is within the divider's and counter's 11 GHz.
