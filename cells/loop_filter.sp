.subckt loop_filter vctl vmid vdd vss

* proportional resistor and shunt capacitor
Rprop vctl vmid {4e3*rscale}
Cshunt vctl vss {37e-15*cscale}

* vmid divider
* 20 kohm legs keep the divider near 17 uA, and the decoupling holds vmid
* against the pump's charge, because its DC source resistance (10 kohm) is above R
Rtop vdd vmid {20e3*rscale}
Rbottom vmid vss {20e3*rscale}
Cmid vmid vss {1e-12*cscale}
.ends
