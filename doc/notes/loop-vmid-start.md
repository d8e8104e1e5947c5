# Slow vmid at the start of the loop run

The first whole-loop run at tt slipped cycles from its first reference edge and never locked. vctl sat at 0.14 V when the reference started and was still rising 40 ns later. vmid is set by two 20 kΩ resistors with 1 pF of decoupling, a 10 ns time constant, and every node of the run starts at 0 V, so vctl followed vmid up through the loop resistor and the ring ran about 6% slow. The characterisation runs had the same fault, so their frequencies were taken with vctl far below vmid.

The core and oscillator decks now preset vmid, vctl and the pump's dump and sense nodes to vdd/2 as initial conditions, which is the preset vctl that a run started in lock needs.
