# Phase buffer duty cycle with slow ring edges

The first buffer had equal p and n fins in both stages. It gave 50.4% at tt and 50.6% at ff with 40 ps input edges, and 50.9% at ff with 80 ps edges, which are about as steep as the ring's near-sinusoidal swing. The self-biased first stage centres its own swing, so the offset comes from the driver, whose pull-up is slightly stronger than its pull-down. One of the three pull-up fins was changed from slvt to lvt, which weakens the pull-up by about 4%. The duty cycle is now 50.1% at tt, 49.5% at ss and 50.4% at ff with 40 ps edges, and 50.6% at ff with 80 ps edges.
