# bias: frequency drift over temperature

A fixed band and code near 4 GHz moved by 3.05% at tt, 4.10% at ss and 5.52% at ff between 0 °C and 100 °C, each at its own corner's process and supply, against the ±3% that the DAC reach allows for. The frequency fell as the temperature rose at every corner. The ring's own delay rises by about 7% over that range at constant current, and the bias's output rose by only 3 to 4%, because the PTAT core current and the CTAT branch current were summed in equal weights and the CTAT branch fell by 16% while the PTAT current rose by 40%.

The PTAT copy into the output diode was raised from 2 to 9 fins and the CTAT copy from 2 to 4 fins, which weights them 9:4, and the output diode went from 2 to 6 fins to keep 20 µA outputs at 25 °C. The outputs then rose by 13 to 15% over the range, and the drift fell to 0.85% at tt, 2.07% at ss and 0.94% at ff.

The DAC that replaced the first one draws its current from its headroom at ss rather than from its bias input, and its output at a fixed code stayed flat from 0 °C to 100 °C at ss while its bias input rose by 13%. The drift at ss went back to 5.1%. The weights were moved to 11:3, so the outputs rise by 19 to 21%, and the transconductor's rest current was balanced to near zero (it had been 7% of its PTAT standing current, so it grew with temperature). The drift is now 0.17% at tt, 3.58% at ss and 0.39% at ff, with the frequency rising slightly with temperature at tt and ff. The ss figure stays above 3% until the DAC's current follows its bias input at that corner, and it was not pushed down with more PTAT weight because tt and ff would then drift the other way.
