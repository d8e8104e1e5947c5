# No operating point for the whole core

The whole core did not reach a DC operating point. Gmin stepping and source stepping both failed, and every node ended as NaN. The TSPC divider and the dynamic nodes of the PFD have no DC state while their clocks are stopped, and the ring has a metastable point at mid-swing.

Every core and oscillator deck now starts from all nodes at 0 V (uic) with the supply and every logic level ramping up over 50 ps, and power-down is released 0.2 ns later. This is also the start-up case that the ring must survive.
