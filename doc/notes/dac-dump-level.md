# dac: dump node level

The dump node of the divider was first held by a small rvt PMOS whose gate and drain were at vss, so that the dump sat near the tail voltage without a replica. The staircase showed the first codes stepping by 0.57 uA instead of 0.78 uA and a 4.6 LSB step at the carry from 15 to 16. The slices into the dump carried about 1.6 times the current of the slices into the tail, because the dump sat lower than expected and the 20 nm slices have strong drain-induced barrier lowering. The dump node also moved with the dumped current, which changes with every low-bit code. The dump is now an rvt NMOS diode that carries a standing 20 uA copy of the reference besides the dumped current, so that it sits near 0.5 V and moves only a few millivolts between codes.
