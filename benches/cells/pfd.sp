pfd, charge pump and loop filter: reset pulse, charge per cycle, control pulse
.option method=trap
.param offset=0
.param period={1/fref}
.param start=1n

vsupply vdd 0 {vdd}
vground vss 0 0
ibias ib_cp vss 20u
vcpon cp_on 0 {vdd}
vpump0 pump0 0 {vdd}
vpump1 pump1 0 {vdd}
vpump2 pump2 0 0

* clocks, div16 later than ref_clk by offset
vrefin refin 0 pulse(0 {vdd} {start} {tedge} {tedge} {period/2-tedge} {period})
vdivin divin 0 pulse(0 {vdd} {start+offset} {tedge} {tedge} {period/2-tedge} {period})
rref refin ref_clk {rsource}
rdiv divin div16 {rsource}

xpfd ref_clk div16 up upb dn dnb vdd vss pfd
xpump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp pumpout vdd vss charge_pump
vsense pumpout vctl 0
xfilter vctl vmid vdd vss loop_filter

.ic v(xpump.dump)={vdd/2} v(xpump.vsense)={vdd/2} v(vmid)={vdd/2} v(vctl)={vdd/2}

.control
set wr_singlescale
foreach value 0 1p -1p 5p -5p 40p -40p
  alterparam offset = $value
  reset
  tran 0.5p 25n 0 1p
  let low = 0.1 * v(vdd)[0]
  let half = 0.5 * v(vdd)[0]
  let high = 0.9 * v(vdd)[0]
  meas tran charge integ i(vsense) from=20.5n to=24.5n
  let excursion = v(vctl) - v(vmid)
  meas tran area integ excursion from=20.5n to=24.5n
  meas tran up_width trig v(up) val=$&half td=20.5n rise=1 targ v(up) val=$&half td=20.5n fall=1
  meas tran dn_width trig v(dn) val=$&half td=20.5n rise=1 targ v(dn) val=$&half td=20.5n fall=1
  meas tran up_delay trig v(ref_clk) val=$&half td=20.5n rise=1 targ v(up) val=$&half td=20.5n rise=1
  meas tran upb_delay trig v(ref_clk) val=$&half td=20.5n rise=1 targ v(upb) val=$&half td=20.5n fall=1
  meas tran dn_delay trig v(div16) val=$&half td=20.5n rise=1 targ v(dn) val=$&half td=20.5n rise=1
  meas tran dnb_delay trig v(div16) val=$&half td=20.5n rise=1 targ v(dnb) val=$&half td=20.5n fall=1
  meas tran supply avg i(vsupply) from=20.5n to=24.5n
  let charge_fc = charge * 1e15
  let area_mv_ps = area * 1e15
  let up_ps = up_width * 1e12
  let dn_ps = dn_width * 1e12
  let up_delay_ps = up_delay * 1e12
  let upb_delay_ps = upb_delay * 1e12
  let dn_delay_ps = dn_delay * 1e12
  let dnb_delay_ps = dnb_delay * 1e12
  let supply_ua = -supply * 1e6
  echo "case offset $value: charge_fc = $&charge_fc area_mv_ps = $&area_mv_ps up_ps = $&up_ps dn_ps = $&dn_ps supply_ua = $&supply_ua"
  echo "case offset $value: up_delay_ps = $&up_delay_ps upb_delay_ps = $&upb_delay_ps dn_delay_ps = $&dn_delay_ps dnb_delay_ps = $&dnb_delay_ps"
  wrdata pfd_offset_$value v(ref_clk) v(div16) v(up) v(upb) v(dn) v(dnb) v(vctl) v(vmid) i(vsense)
end
.endc
.end
