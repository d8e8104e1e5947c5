# BBPD vernier bench stops with a time step too small

The vernier bench clocks the divider sources at one reference period plus 1 ps, so their edges drift past ref_clk by 1 ps a cycle. With a maximum time step of 2 ps or 5 ps, several versions of the deck stopped with "Timestep too small" at the start of a divider edge, naming ref_clk or the load supply as the troubled node, and the figures printed from the shortened waveform were meaningless. A maximum step of 1 ps ran every corner to the end, so the bench uses 1 ps. The runner reports the ngspice message as a failure, so such a run cannot pass unnoticed. Note also that a stand-in bbpd placed in a variant of the deck had to have one input tied high, because with both inputs low its tail node floats between two off devices.
