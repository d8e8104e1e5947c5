# Lock stays high after power-down

In the logic bench's power-down case the lock flag was still high one reference cycle after the mode register had taken power-down, although pd and cp_on had already changed. The lock register of the detector clears on the edge after the sequencer leaves tracking, which adds one cycle to the register's own. The lock output and the lock bit of the status register are now gated by the sequencer's tracking state, so lock falls on the same edge as the state changes. The lock output is also gated by the div16 watchdog's flag without a synchroniser, so that it can fall while ref_clk is stopped. The status register takes only the ref_clk side, to keep that flag out of a ref_clk flop.
