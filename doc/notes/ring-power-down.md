# Ring power-down state with outside tail current

The first power-down switched only the tail mirror off and pulled each node to vss with a 1-fin rvt device.
With 200 uA still fed into tail from the bench (standing in for vtoi and dac), the nodes sat at 0.16 V and the ring kept a small growing oscillation, so the state was not defined.
A 16-fin slvt clamp from tail to vss was added on pd, which holds tail below 0.1 V with 300 uA fed in and leaves the nodes within 5 mV of vss.
The gate pull-up of the tail mirror was also made a 2-fin lvt device, because a 1-fin rvt device left ib_tail at 0.5 V against the 20 uA sink and the mirror still delivered 25 uA.

Those runs fed the tail from the bench, so the DAC's own behaviour in power-down was not in them. In the whole core the DAC went on feeding the tail 210 to 605 µA in power-down, the clamp then held tail at 81 to 165 mV, and at ff, 100 °C and 0.735 V the ring kept oscillating (run PD-MAIN). The DAC now has its own power-down, which pulls ib_dac to vdd, so in the whole core the tail rests at 0.3 to 3.1 mV on 4.2 to 13.3 µA of leakage from the DAC and the transconductor, and the ring stops at every corner and crossing run (run PDL, commit c22d067, powerdown-dac-feed.md).
