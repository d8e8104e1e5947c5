# dac: dump and spill levels

Current that does not go to the tail is taken by two nodes held near the tail level, so that a switching cell drain moves little. Unselected slices go to dump, an rvt NMOS diode of 3 fins with a standing 20 uA copy of the reference (0.43 V at tt, code 127). Off cells go to spill, a 16-fin rvt NMOS diode with a standing 10 uA (0.46 V at tt, code 127). The two nodes are kept apart because spill carries from 10 uA to about 270 uA over the codes and moves with it, which would change the share taken by the dumped slices.

The first version sent the slices into a diode held by a small PMOS with gate and drain at vss. The dump sat low, the slices into the dump carried about 1.6 times the current of the slices into the tail, and the first codes stepped by 0.57 uA instead of 0.78 uA. The dump is still about 20 mV below a 0.45 V tail, so a slice into the dump carries a few percent more than a slice into the tail. This lowers the steps inside each group of 16 codes and adds to the step at each carry. A 2-fin dump diode, which sits higher, was tried at ss and gave a smaller minimum step (0.34 LSB against 0.48 LSB), probably because the dump then moves more with the dumped current.
