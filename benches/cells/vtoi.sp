vtoi testbench
.option method=trap
.param tail_voltage=0.48
.csparam tail_level={tail_voltage}

vsup vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vbase base 0 {vdd/2}
vctl vctl_source base dc 0 ac 1 pwl(0 0 100p 0 {100p+tedge} 0.08 400p 0.08 {400p+tedge} 0 700p 0 {700p+tedge} -0.08 {740p+tedge} -0.08 {740p+2*tedge} 0)
rctl vctl_source vctl_sense {rsource}
vsense vctl_sense vctl 0
vtail tail 0 {tail_voltage}
Xvtoi vctl vmid ib_vtoi tail vdd 0 vtoi

* bias with its other outputs on their consumers' diodes
vpd pd 0 0
Xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd 0 bias
Ntail_load ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Ndac_load ib_dac ib_dac vdd vdd pmos_slvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Ncp_load ib_cp ib_cp vdd vdd pmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}

* the loop filter as vctl sees it
vfilter filter_source 0 dc {vdd/2} pwl(0 {vdd/2} 100p {vdd/2} {100p+tedge} {vdd/2+0.08})
rfilter filter_source vctl_filter {4e3*rscale}
cfilter vctl_filter 0 {35e-15*cscale}
vtail_filter tail_filter 0 {tail_voltage}
Xvtoi_filter vctl_filter vmid ib_vtoi_filter tail_filter vdd 0 vtoi
Xbias_filter pd ib_tail_filter ib_dac_filter ib_vtoi_filter ib_cp_filter vdd 0 bias
Ntail_load_filter ib_tail_filter ib_tail_filter vdd vdd pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Ndac_load_filter ib_dac_filter ib_dac_filter vdd vdd pmos_slvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Ncp_load_filter ib_cp_filter ib_cp_filter vdd vdd pmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}

.control
op
let isup = -i(vsup)*1e6/2
echo "supply_ua = $&isup"

* transfer at the operating tail voltage, then 40 mV below (low) and above (high)
foreach shift 0 -0.04 0.04
  let level = tail_level + $shift
  alter vtail dc = $&level
  dc vctl -0.2 0.2 1m
  let itail = i(vtail)
  let g = deriv(itail)
  let gm = g[200]*1e6
  let rest = itail[200]*1e6
  let chord_plus = (itail[350] - itail[200])/0.15/g[200]
  let chord_minus = (itail[200] - itail[50])/0.15/g[200]
  let inner = g[50,350]
  let gmin = vecmin(inner)/g[200]
  let gmax = vecmax(inner)/g[200]
  if $shift = 0
    echo "vtoi_gm_us = $&gm"
    echo "rest_current_ua = $&rest"
    echo "chord_plus150 = $&chord_plus"
    echo "chord_minus150 = $&chord_minus"
    echo "gm_min_150 = $&gmin"
    echo "gm_max_150 = $&gmax"
  else
    echo "vtoi_gm_us_tail_$side = $&gm"
  end
  if $shift = 0
    set side = low
  else
    set side = high
  end
end
alter vtail dc = $&tail_level

* input capacitance and bandwidth
ac dec 20 1e7 1e11
let gain = mag(i(vtail))
let cin = imag(i(vsense))/(2*pi*frequency)
meas ac cin_1g find cin at=1e9
meas ac g_low find gain at=1e7
let half = g_low/sqrt(2)
meas ac bw when gain=half fall=1
let cin_ff = cin_1g*1e15
let bw_ghz = bw/1e9
echo "cin_ff = $&cin_ff"
echo "bandwidth_ghz = $&bw_ghz"

* step and pulse response
tran 0.5p 1.2n 0 0.5p
let itail = i(vtail)
let iflt = i(vtail_filter)
meas tran base find itail at=90p
meas tran top find itail at=390p
meas tran t_in when v(vctl)={vdd/2+0.04} rise=1
meas tran t_out when itail={(base+top)/2} rise=1
meas tran t_out_filter when iflt={(base+top)/2} rise=1
meas tran pulse_charge integ itail from=690p to=1.1n
let delay_ps = (t_out - t_in)*1e12
let filter_step_ps = (t_out_filter - 100p)*1e12
let ideal_charge = -(top - base)*60p
let excess = pulse_charge - base*410p
let pulse_ratio = excess/ideal_charge
echo "step_delay_ps = $&delay_ps"
echo "filter_step_50pct_ps = $&filter_step_ps"
echo "pulse_charge_ratio = $&pulse_ratio"
.endc
.end
