# bias: transient abort at the power-down edge

The supply-ramp bench aborted with "timestep too small" on the core gate node as pd rose through mid-rail, and the same happened on release at ff. Removing any one of several pull-down devices moved or cleared the failure, which pointed at the local follower loop of the CTAT branch and the start-up loop rather than at one device. Both loops had only wiring capacitance on their nodes. Filter capacitors were added on the PMOS and NMOS gate lines (50 fF each) and on the follower node (20 fF), and the hold device on the follower node was removed since the gate lines already turn that branch off. The bench also needs a maximum step of 20 ps through the power-down edges, and with 0.5 ns steps it still aborts.
