# Charge pump up/down match against vctl

A plain mirror pump cannot hold the up and down currents within 5% over vmid ± 150 mV on this kit. A single-device sweep at tt showed an LVT PMOS at l=20n losing 13% of its current as its drain moved from 0.3 V to 0.5 V, and an NMOS gaining 8% over the same range. Doubling the length to 40 nm halves this but still leaves about 10% of combined mismatch at the ends of the range, and there is no headroom for a cascode at 0.7 V.

The sink's gate is therefore set by a matching amplifier. The steered-away currents of both sources meet at the dump node, and the amplifier trims the sink until dump sits at a filtered copy of vctl. The idle currents then cancel at the voltage vctl actually has, so the output resistance of the sources drops out of the match. The dump node carries 1 pF, which makes it the loop's only slow pole and keeps a 40 ps net pulse from moving it by more than about 1 mV.
