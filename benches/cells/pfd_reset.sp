pfd reset pulse with ref_clk and div16 together, loaded by the pump and filter
.option method=trap
.param period={1/fref}
.param start=1n

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ib_cp vss 20u
vcpon cp_on 0 {vdd}
vpump0 pump0 0 {vdd}
vpump1 pump1 0 {vdd}
vpump2 pump2 0 0

vrefin refin 0 pulse(0 {vdd} {start} {tedge} {tedge} {period/2-tedge} {period})
vdivin divin 0 pulse(0 {vdd} {start} {tedge} {tedge} {period/2-tedge} {period})
rref refin ref_clk {rsource}
rdiv divin div16 {rsource}

xpfd ref_clk div16 up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp vctl vdd vss charge_pump
xfilter vctl vmid vdd vss loop_filter

.ic v(xpump.dump)={vdd/2} v(xpump.vsense)={vdd/2} v(vmid)={vdd/2} v(vctl)={vdd/2}
.tran 0.5p {start+period+1n} 0 1p

* second cycle, after the flops have left their power-up state
.meas tran up_ps trig v(up) val={vdd/2} td={start+period-0.2n} rise=1 targ v(up) val={vdd/2} td={start+period-0.2n} fall=1
.meas tran dn_ps trig v(dn) val={vdd/2} td={start+period-0.2n} rise=1 targ v(dn) val={vdd/2} td={start+period-0.2n} fall=1
.meas tran pfd_reset_ps param='1e12*max(up_ps, dn_ps)'
.end
