# BBPD decision point from parallel copies

The BBPD's own vernier bench walks the divider edge past ref_clk by 1 ps a reference cycle over 25 cycles at a 1 ps step, which cost 95 CPU seconds at tt, about a quarter of the blocks bench's whole allowance. The blocks bench instead places copies of the detector side by side, each with its own sources and load and with the divider edge at its own lead, and lets every copy decide once. A coarse sweep of nine copies 5 ps apart brackets the point and a fine sweep of eleven copies 0.5 ps apart inside the bracket places it. Both sweeps must change from early to late exactly once, or the bench fails. The two runs cost 9 CPU seconds and put the point at -0.77 ps at tt, where the vernier bench gives -0.56 ps for the rising divider edge.
