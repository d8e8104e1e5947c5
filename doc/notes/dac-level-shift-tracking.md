# dac: level shift bias against a moving ib_dac

With the replica reference, ib_dac falls as the tail rises (by about 20 mV at ss from a 0.454 V tail to 0.529 V) because the reference needs more gate drive at a lower drain-source voltage. The level shift's sink and the dump's standing current were copies of ib_dac, so they grew with it, and slice_bias fell further than the tail: the common-gate devices went from 80 mV to 57 mV across them and the full scale fell by 22% over that tail range.

A replica path for the level shift's bias and a standing current taken from it (rather than from ib_dac) held the level shift, but then the dump moved from 6 mV above the tail to 22 mV below it, since the follower's standing current no longer scaled with its gate line. Both copies were returned to plain copies of ib_dac, which keep the follower's density ratio and hence the dump level (within 15 mV of the tail from 0.454 to 0.529 V at ss), and the full-scale loss at the highest tail was left to the larger switches and cell current (dac-reference-replica.md).
