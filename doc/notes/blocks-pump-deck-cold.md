# Pump-current deck stops at ss and 0 °C

At ss, 0 °C and 0.665 V the blocks bench stopped in its pump-current deck with "timestep too small" at 8.204 ns, naming the node vctl_filter, just after the pump code stepped from 3 to 4 (build/exp/pump_ss_cold/pump_currents). In that deck every pump copy drives a vctl held at vmid by a voltage source, and the loop filter is there only to set vmid, so its own vctl node was left floating on the proportional resistor and the shunt capacitor.

The same deck ran through with gear integration, with a 1 ps maximum step, and with the filter's vctl tied to vmid. The last removes the floating node without costing steps, so the deck now ties the filter's vctl to vmid. Nothing in the deck draws current from that node, so the measured currents do not depend on it. The deck then ran at tt, ss, ff and at all four crossings (build/exp/pump_<corner>).
