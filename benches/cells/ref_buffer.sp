reference buffer edges and duty cycle
.option method=trap
.param frequency={fref}
.param period={1/frequency}
.param start=1n

vsupply vdd 0 {vdd}
vground vss 0 0
vrefin refin 0 pulse(0 {vdd} {start} {tedge} {tedge} {period/2-tedge} {period})
rref refin ref {rsource}

xbuffer ref ref_clk vdd vss ref_buffer

* loads: pfd, a 4-fin stand-in for the bbpd clock gate and a logic input
vdivin divin 0 pulse(0 {vdd} {start+100p} {tedge} {tedge} {period/2-tedge} {period})
rdiv divin div16 {rsource}
xpfd ref_clk div16 up upb dn dnb vdd vss pfd
Nbbpd vss ref_clk vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ stand-in for the sense amplifier's clock device
Nlogicn logic_out ref_clk vss vss nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ stand-in for a kit inverter input
Nlogicp logic_out ref_clk vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ as INVx1, rvt


.control
foreach value 225e6 250e6 275e6
  alterparam frequency = $value
  reset
  tran 0.5p 24n 0 1p
  let low = 0.1 * v(vdd)[0]
  let half = 0.5 * v(vdd)[0]
  let high = 0.9 * v(vdd)[0]
  meas tran rise_time trig v(ref_clk) val=$&low rise=4 targ v(ref_clk) val=$&high rise=4
  meas tran fall_time trig v(ref_clk) val=$&high fall=4 targ v(ref_clk) val=$&low fall=4
  meas tran high_time trig v(ref_clk) val=$&half rise=4 targ v(ref_clk) val=$&half fall=4
  meas tran cycle trig v(ref_clk) val=$&half rise=4 targ v(ref_clk) val=$&half rise=5
  meas tran delay trig v(ref) val=$&half rise=4 targ v(ref_clk) val=$&half rise=4
  meas tran supply avg i(vsupply) from=10n to=18n
  let duty_error_pct = 100 * (high_time / cycle - 0.5)
  let rise_ps = rise_time * 1e12
  let fall_ps = fall_time * 1e12
  let delay_ps = delay * 1e12
  let supply_ua = -supply * 1e6
  echo "case $value: rise_ps = $&rise_ps fall_ps = $&fall_ps duty_error_pct = $&duty_error_pct delay_ps = $&delay_ps supply_ua = $&supply_ua"
end
.endc
.end
