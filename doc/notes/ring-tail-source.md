# Tail mirror output at low headroom

An 18:1 lvt mirror at l=40n with 4 fins on the diode delivered only 314 uA at v(tail) = 0.5 V and 259 uA at 0.58 V instead of 360 uA, because the copy's drain-source voltage (0.12 to 0.2 V) is far below the diode's and the device's DIBL is large.
Lengths of 60 and 80 nm did not improve the output conductance in this model.
The diode was widened to 16 fins (288 on the copy) so that both run near weak inversion, which gives 344 uA at 0.5 V and 315 uA at 0.58 V.
The remaining slope makes the fixed source give back about 10% of every extra microampere fed into tail, and the bench's beta is taken against the measured total tail current for that reason.

The copy is now 336 fins (21:1). The transconductor sinks about 20 uA at rest instead of sourcing about 110 uA, and the DAC's full scale grew to about 2.5 times its old share, so the fixed source carries a smaller part of the ring current at mid code. The ring current at code 128 is 695 uA at tt, 538 uA at ss and 910 uA at ff. At ss the ring current rises by 332 uA from code 0 to code 255 in band 2, while the DAC alone gives about 430 uA between the two tail levels of those codes (0.415 and 0.538 V), so the fixed source and the transconductor give back about a quarter of it as the tail rises. This is one reason why the upper half of the DAC span is short at ss (dac-span-reach.md).
