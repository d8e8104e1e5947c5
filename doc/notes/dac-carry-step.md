# dac: steps at the unary carries

The first DAC stepped by 1.7 to 3.1 LSB at tt and by up to 5.8 LSB at ss at its unary carries, with nominal devices. A cell gave less current while it was the split cell than once it was switched fully to the tail, because its drain sat at the split node (two switches and a common-gate slice above the tail) instead of one or two switch drops above the tail, and its source had only 0.08 to 0.15 V across it. Fully on cells also reached the tail through one switch (groups below the current one) or two (columns below the current one), so the carries at codes 64, 128 and 192 stepped further.

Every path that a cell takes into the tail now has the same devices as the split path. An on cell passes its column switch, a second switch of the same size (Nseries for a direct path), a 16-fin common-gate device on slice_bias (the same fin and gate as the sixteen 1-fin slices) and a 64-fin switch held on (the same as sixteen 4-fin slice switches). The cell therefore sees the same drain voltage split or on, within about 2 mV at ss.

The first version with these paths, the old slice tree and a dump held by a diode, still stepped 1.36 LSB at every carry at ss (see dac-slice-steering.md).
