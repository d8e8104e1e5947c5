# BBPD decision point late against the PFD

The first StrongARM detector drove its input pair straight from div16 and div16b. The vernier bench (benches/cells/bbpd.sp) put its decision point 12.4 ps after the 50% crossing of ref_clk at tt, 16.5 ps at ss and 10.4 ps at ff. The PFD is made of two identical TSPC flops, one clocked by ref_clk and one by div16, so it balances with the two edges together. The integral path settles where the BBPD balances, so the whole 12.4 ps would have appeared as static phase error against a budget of 5 ps for this term. The cause is the sense amplifier's aperture, since the tail only opens as ref_clk crosses threshold and the input pair then integrates for about another 10 ps before the latch regenerates. Two inverter stages (1 fin, then 2 fins, lvt) were placed in front of each input device, delaying the divider edges by about the same time, and the decision point moved to within a picosecond of the ref_clk edge at tt. The buffer and the sense amplifier are built from the same devices, so their delays track over the corners.
