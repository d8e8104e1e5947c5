# dac: transient aborts when a unary cell switches

Transient benches that changed code[7:4] aborted with "timestep too small" on ib_dac at the switching edge, with trap and with gear integration, so the settling after a unary change could not be measured and the whole loop could not run. The decoder was built from 55 kit standard cells whose netlists carry RC parasitic networks with very small capacitances, and the split and tail drives of a cell came from different gates, so a cell drain could be left with no switch on for a few picoseconds while its source charged it. The decoder is now 76 of the block's own transistors, and every steering node has exactly one conducting path in each static state. The testbench runs all 256 codes and the carries 127/128, 15/16 and 239/240 in one trap transient with uic and a 5 ps maximum step, and it completes at every corner without an abort. A cell drain can still float for about one gate delay at a unary change (see dac-switching-glitch.md), but the integrator now steps through it.
