# Pump-current deck stops at ss and 0 °C

At ss, 0 °C and 0.665 V the blocks bench stopped in its pump-current deck with "timestep too small" at 8.204 ns, naming the node vctl_filter, just after the pump code stepped from 3 to 4, where all three pump bits change at once (build/exp/pump_ss_cold/pump_currents, before the junction areas). The singular-matrix warning ahead of it named a node inside a kit gate of the pump's code logic.

The same deck ran through with gear integration, with a 1 ps maximum step and with the filter's vctl, which is floating in this deck since every copy's vctl is held, tied to vmid. The last was taken first, but with the junction areas in the crossing run build/crossings/ss_cold/blocks stopped again at 8.204 ns, now naming vmid, so the floating node was not the cause. That deck ran through at 3 ps and at 2 ps.

The filter is back as it was, and a run that collapses is repeated at 3 ps and then at 2 ps, with trap integration kept because the pulse means rely on it. At 3 ps the code-4 up current differs from the 4 ps run by 1%.
