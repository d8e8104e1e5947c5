# dac: reference at the cells' drain voltage

The reference was a diode, with 0.22 to 0.25 V across it, while the cells run with 0.03 to 0.09 V across them at ss. The cells then gave 76% of their fin ratio at ss and more at tt and ff, so the DAC's LSB did not track ib_dac over the corners as the pump and the transconductor do.

The reference is now one cell path: a source, two switches held on and a common-gate device on slice_bias, whose drain is the ib_dac line. The source's gate settles where this path carries the bias current, so it copies ib_dac at a drain voltage close to the cells'.

The first version took slice_bias from a diode fed by a copy of ib_dac. It latched at power-up with ib_dac at 0.055 V: the copy then ran at full current, slice_bias rose to 0.44 V and the reference's common-gate device could no longer pass the bias current. slice_bias now comes from the tail through Nshift. Every oscillator run releases power-down to the normal state, and so do operating points with the bias cell in the deck. With an ideal current feed in place of the bias, however, the operating-point solver can still land on a state with ib_dac near 0.1 V and every cell fully on (seen at tt with a 0.556 V tail and at ff with 0.496 V, with source stepping alone), so the testbench fails on a gate line below 0.15 V. Whether that state can hold with the bias's own output device has not been settled.

The reference's common-gate device drains into the ib_dac line, well below its source, while the cells' common-gate devices drain into the tail with 40 to 70 mV across them. The replica therefore does not follow the tail, and at ss the full scale falls by about 15% from a 0.487 V tail to 0.529 V. Larger switches (32 fins), slvt common-gate devices and a smaller level shift were tried and moved it by less than 2%.
