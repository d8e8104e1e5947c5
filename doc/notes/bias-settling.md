# Bias settling after power-down

After power-down was released, the ring's tail current overshot to about 690 µA and then fell towards its final 478 µA with a time constant of about 3 ns, still moving 10 ns later. The beta multiplier's gate nodes carried 50 fF filter capacitors at about 5 µA of core current, and the start-up kick left the loop well away from its operating point. Every short oscillator run of the blocks and loop benches measured a frequency that was still drifting by more than 1%.

The filter capacitors were cut to 10 fF (5 fF on the CTAT fold node). The tail current is now within 0.1% of its final value 3 ns after power-down is released at tt.
