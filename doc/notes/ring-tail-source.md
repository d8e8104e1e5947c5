# Tail mirror output at low headroom

An 18:1 lvt mirror at l=40n with 4 fins on the diode delivered only 314 uA at v(tail) = 0.5 V and 259 uA at 0.58 V instead of 360 uA, because the copy's drain-source voltage (0.12 to 0.2 V) is far below the diode's and the device's DIBL is large.
Lengths of 60 and 80 nm did not improve the output conductance in this model.
The diode was widened to 16 fins (288 on the copy) so that both run near weak inversion, which gives 344 uA at 0.5 V and 315 uA at 0.58 V.
The remaining slope makes the fixed source give back about 10% of every extra microampere fed into tail, and the bench's beta is taken against the measured total tail current for that reason.
