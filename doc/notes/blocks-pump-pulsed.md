# Pump currents need pulses

The pump currents were first taken from operating points with up or down held on. The up currents rose with the pump code as expected (12.3 to 22.0 uA at tt), but the down currents stayed between 26.5 and 28.9 uA at every code, because with a pulse held on for good the matching amplifier drives the down side far from its pulsed operating point. The bench now runs the pump as the loop does: one transient steps through the eight codes, and at each a 300 ps up pulse and a 300 ps down pulse follow 1 ns of settling. Three copies hold vctl at vmid and at vmid plus and minus 150 mV, and each current is the mean over the last two thirds of its pulse.

Each copy must have its own bias feed. A first version of the deck fed all three copies from one current source on a shared ib_cp line, so every copy ran at a third of its current (8.1 uA at code 4 at tt instead of 20.8 uA). The tracking figure exposed it, since the typical-corner deck inside the ss run has a single copy and read 2.6 times higher.
