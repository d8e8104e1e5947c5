# Reference watchdog flags a running reference as lost

The first logic bench run at ss and 250 MHz never locked. The sequencer fell into its wait for the reference about every 20 cycles of the band search, so no search count ever finished. The div16 watchdog saw the reference through a flop that toggled on every ref_clk edge, synchronised into the div16 domain. During the search the ring runs at mid code in band 8, which at ss is 2.19 GHz, so div16 runs at 137 MHz, slower than the 125 MHz toggle needs to be sampled without aliasing. Sampled every 7.3 ns, the toggle usually shows the same level twice in a row, and four such samples raised the lost flag. The ff case dropped lock for the same reason during tracking.

The watchdog now samples a 4-bit gray count of ref_clk cycles instead of the toggle. Any change of the sampled count means the reference is running, and the count only repeats after 16 reference cycles (64 ns at 250 MHz), longer than four div16 cycles anywhere in the ring's reach. The same case and the rest of the logic bench pass since the change.
