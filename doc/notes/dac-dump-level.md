# dac: dump level

Slices that are not steered to the tail go to the dump, which must sit at the tail level because the slices run near triode at ss and share the split current by drain voltage. A diode cannot follow the tail, which moves by about 80 mV from code 0 to code 255 in the ring.

The dump is now the source of a PMOS follower (Nfollow) whose gate is slice_bias, one slvt source-gate drop below the tail (Nshift). The follower runs at the current density of Nshift when the dump carries half a cell, so the dump sits at the tail level, and a standing current (Nstand, about 80 fins) keeps the dumped slices a small part of its current. At ss the dump stays within 15 mV of the tail from 0.454 to 0.529 V and moves by about 6 mV between 1 and 16 dumped slices.

With a 20 uA standing current the dump moved by 24 mV over a group of codes. Following the tail through a level shift of 5 uA was slow, since its gate node carries the follower and every cascode, so the level shift now runs at about two ib_dac, which is drawn from the tail. The DAC's current at code 0 is therefore -38 uA at ss and -37 uA at tt, and the loop model uses only the differences between codes.
