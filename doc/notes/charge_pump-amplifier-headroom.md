# Charge pump matching amplifier at low vctl

The first matching amplifier used an NMOS SLVT pair only. At vctl = vmid − 150 mV (0.2 V at tt) its tail was left with about 50 mV, the tail current collapsed and the amplifier saturated. The dump node then settled at 0.325 V instead of 0.2 V, and the up current exceeded the down current by 6.5% (code 0) to 8.8% (code 7).

A PMOS SLVT pair was added in parallel, with its tail mirrored from the PMOS bias of the code chain. Its vsense-side drain feeds the sink's bias diode directly, so both pairs push the sink the same way. With a 10-fin bias diode under a 14-fin sink the two pairs together overdrove the sink near vmid, dump settled below vctl and the down current was 3% high at vmid and 5.7% high at vmid + 150 mV. Raising the diode relative to the sink (now 17 fins against 20) balances the two ends, and the worst case at tt is 4.4% (code 7, vmid + 150 mV).
