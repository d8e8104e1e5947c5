divider toggle range, lowest and highest input frequency that divides by 16
.param fclk=4e9 period={1/fclk} tramp=0.5n
.param tstart={tramp+24*period}
.option method=trap

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpulse unit 0 pulse(0 1 {period/4} {tedge} {tedge} {period/2-tedge} {period})
eclock source 0 value={v(unit)*v(vdd)}
rclock source clk {rsource}
xdiv clk 0 div8 div16 div16b vdd 0 divider

* loads, the devices of INVx1_ASAP7_75t_R
Nload8n load8 div8 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload8p load8 div8 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16n load16 div16 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16p load16 div16 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bn load16b div16b 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bp load16b div16b vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
cload8 div8 0 {1e-15+cwire}
cload16 div16 0 {cwire}
cload16b div16b 0 {cwire}

.control
let lowest = 0
let highest = 0
foreach frequency 1.5e9 2.0e9 4.0e9 8.0e9 11.0e9 14.0e9 18.0e9
  alterparam fclk = $frequency
  reset
  let step = 2e-12
  let settled = 0.5e-9 + 24 / $frequency
  let stop = settled + 36 / $frequency
  tran 0.5p $&stop 0 $&step
  let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
  * a measure that fails keeps its last value, so both start from zero
  let first = 0
  let second = 0
  meas tran first when v(div16)=$&vhalf rise=1 td=$&settled
  meas tran second when v(div16)=$&vhalf rise=2 td=$&settled
  let ratio = (second - first) * $frequency
  if abs(ratio - 16) < 0.05
    if lowest eq 0
      let lowest = $frequency
    end
    let highest = $frequency
  end
  echo "case $frequency: ratio = $&ratio"
end
let lowest_ghz = lowest / 1e9
let highest_ghz = highest / 1e9
echo "divider_low_ghz = $&lowest_ghz"
echo "divider_high_ghz = $&highest_ghz"
.endc
.end
