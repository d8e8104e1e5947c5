# Charge pump match at the slow corner

At ss (0.665 V, 100 C) the first complete pump missed the 5% up/down match, with 8.7% at code 7 and vmid − 150 mV (vctl = 0.18 V). The dump node sat 53 mV above the filtered vctl there, because the 4-fin dump switch dropped 63 mV and left the sink with 0.17 V, so the matching loop ran out of gain. The steering switches were raised to 6 fins and the sink to 20 fins (with its bias diode at 17 fins, keeping the ratio), which brought the ss worst case to 6.4% and left tt at 4.4%.

The remaining ss error is a tilt over vctl (up high at the low end, down high at the high end for low codes), which points to the loop gain of the matching amplifier rather than to an offset. More gain in the amplifier (a larger tail for each pair, or a current gain between the pair and the bias diode) is the next step and has not been tried.

The testbench now feeds the pump from the bias block instead of an ideal 20 µA source, so its currents carry the bias's own spread (17.3 µA at ss and 100 °C). With that feed, and with the longer code-chain mirrors (see the note on the pump current against the bias), the worst case is 7.2% at ss (code 0, vmid + 150 mV), 4.2% at tt and 5.3% at ff. The ss case has not been fixed.
