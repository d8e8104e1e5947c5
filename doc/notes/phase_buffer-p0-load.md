# Phase spacing error from the divider on p0

Output p0 of the phase buffers also clocks the divider. With a 2-fin inverter at the divider input, the buffer bench showed p0 rising 0.64 ps late against the other seven phases at tt, which is most of the 1 ps allowed for nominal spacing. The input inverter was reduced to 1 fin, and the divider still toggles above 13 GHz at ss. The error is now 0.31 ps at tt with the stand-in ring and 0.32 ps (tt) and 0.40 ps (ss) on the real ring. A 1-fin inverter placed as a dummy on each of p1 to p7 would remove the rest.
