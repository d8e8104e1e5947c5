# Charge pump current against the bias over corners

With the pump fed from the bias block, the mid-code current (geometric mean of codes 3 and 4) came out 3.9% below the bias's own ratio at ss and 3.2% above it at ff, relative to tt. That alone used most of the ±5% allowed for gm·I_cp·R over the DAC's unit current. An operating-point run of the code chain with a probe in the up-source diode showed the loss in the cascaded mirrors, not in the output stage. Each leg's drain sits at vdd less the next diode's gate voltage while its reference diode sits at its own gate voltage, so the ratio of every stage moves with the supply through channel-length modulation, and the code-4 path through the 1.12^4 stage moved most (−4.3% at ss, +3.0% at ff).

Every mirror of the code chain (input diode, the three stages, the last leg and the two amplifier tails that copy the chain) went from 40 nm to 80 nm with twice the fins, and the dummy and enable switches doubled with their legs. The same gate voltages hold, and the chain's ratio at code 4 now moves −2.5% at ss and +2.5% at ff. The pump's mid-code current over the bias moves −2.4% at ss and +2.7% at ff, and the code steps stay between 1.085 and 1.135. A further step to 160 nm left the chain's ratios where they were (−2.4% at ss and +2.6% at ff at code 4), so the remaining spread is not channel-length modulation, and the chain stays at 80 nm.
