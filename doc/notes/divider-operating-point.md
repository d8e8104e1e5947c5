# Divider operating point at full supply

The first divider bench started with the supply already at its final value and the clock held at a rail. The operating point failed at tt and ff with every node of the divider at NaN ("trouble with node xdiv.clock"), and ss converged to a state with q3 and q4 near mid rail. With the clock stopped, the output node of a TSPC stage is held by no device during one clock level, so the stages past the first have no defined DC state and the Newton iteration wanders. Neither a larger gmin, rshunt down to 10 Gohm nor more iterations gave a solution at every corner. The circuit is not at fault, since a real supply ramps from zero and the first clock edges define every node. The divider bench and the phase buffer bench therefore start from a supply ramp of 0.5 ns, where the operating point is trivial, and any deck that holds the divider must do the same or start with uic and initial conditions.
