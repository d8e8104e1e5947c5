# vtoi: proportional gain at the slow corner

The proportional gain per reference cycle is α = (dF/dI)·gm·I_cp·R/F, with dF/dI taken against a current injected into the tail (a DAC step of known size), so that the output conductance of every tail feed is included. With the transconductor, pump and bias of the other notes, one oscillator run per corner at the band nearest 4 GHz gives the figures below at mid pump code (the geometric mean of codes 3 and 4).

| corner | dF/dI (GHz/mA) | share of an injected current reaching the ring | gm (mS) | I_cp·R (mV) | α | gm·I_cp·R over the DAC unit, to tt |
|---|---|---|---|---|---|---|
| tt | 3.53 | 0.85 | 1.90 | 80.1 | 0.135 | 1.000 |
| ss | 3.25 | 0.71 | 1.55 | 84.7 | 0.107 | 1.151 |
| ff | 2.89 | 0.90 | 2.42 | 81.8 | 0.143 | 1.008 |

tt and ff sit within +4% and +10% of the 0.13 target, and ss sits 18% below it, outside the ±10% that the untrimmed gain should hold. Two causes lie in the tail feeds at ss rather than in the proportional path. Only 71% of an injected current reaches the ring at ss, because the DAC's output falls by about 0.6 mS with the tail voltage there, and the DAC's unit current is 17.5% below its bias input relative to tt, which also puts the tracking figure 15% high. The proportional path's own part of the tracking figure (gm·R times the pump current over the bias) is 0.950 at ss and 1.045 at ff.

The degeneration resistor went from 8.5 kΩ (α of 0.122 to 0.126 at tt and ff with the earlier DAC) to 7.9 kΩ and then 7.6 kΩ, the last together with the rest-current balance, to centre tt and ff. The slow corner cannot be raised from the proportional path without breaking its tracking of the DAC unit, which the gain trim relies on.
