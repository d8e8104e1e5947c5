.subckt loop_filter vctl vmid vdd vss

* proportional resistor and shunt capacitor
Rprop vctl vmid {6e3*rscale}
* 6 kohm because the wider dac raised the tail current, and alpha goes as I_cp*R over it
Cshunt vctl vss {23e-15*cscale}
* with the transconductor's 2.4 fF input this keeps R*Cs near 150 ps

* vmid divider
* 20 kohm legs keep the divider near 17 uA, and the decoupling holds vmid
* against the pump's charge, because its DC source resistance (10 kohm) is above R
Rtop vdd vmid {20e3*rscale}
Rbottom vmid vss {20e3*rscale}
Cmid vmid vss {1e-12*cscale}
.ends
