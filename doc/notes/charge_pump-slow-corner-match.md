# Charge pump match at the slow corner

At ss (0.665 V, 100 C) the first complete pump missed the 5% up/down match, with 8.7% at code 7 and vmid − 150 mV (vctl = 0.18 V). The dump node sat 53 mV above the filtered vctl there, because the 4-fin dump switch dropped 63 mV and left the sink with 0.17 V, so the matching loop ran out of gain. The steering switches were raised to 6 fins and the sink to 20 fins (with its bias diode at 17 fins, keeping the ratio), which brought the ss worst case to 6.4% and left tt at 4.4%.

The remaining ss error is a tilt over vctl (up high at the low end, down high at the high end for low codes), which points to the loop gain of the matching amplifier rather than to an offset. More gain in the amplifier (a larger tail for each pair, or a current gain between the pair and the bias diode) is the next step and has not been tried.
