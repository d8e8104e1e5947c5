# dac: transient aborts when a unary cell switches

Transient benches that change code[7:4] abort with "timestep too small" on ib_dac at the switching edge, with trap and with gear integration and with a 100 fF filter capacitor on the cell gate line. Changes of code[3:0] alone run cleanly. The split and tail switch drives of a cell come from different gates, so for a few picoseconds no switch is on and the cell drain is charged towards vdd by 12.5 uA on a node with wiring capacitance only. A make-before-break drive (or a capacitor on each cell drain) is the likely fix but has not been tried, so the settling after a 16 LSB change is not yet measured. The static transfer is measured with a DC sweep of the codes instead.
