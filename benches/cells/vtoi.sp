vtoi testbench
.option method=trap
vsup vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vbase base 0 {vdd/2}
vctl vctl_source base dc 0 ac 1 pwl(0 0 100p 0 {100p+tedge} 0.04 400p 0.04 {400p+tedge} 0 700p 0 {700p+tedge} 0.08 {740p+tedge} 0.08 {740p+2*tedge} 0)
rctl vctl_source vctl_sense {rsource}
vsense vctl_sense vctl 0
vtail tail 0 0.45
ibias ib_vtoi 0 20u
Xvtoi vctl vmid ib_vtoi tail vdd 0 vtoi

* the loop filter as vctl sees it
vfilter filter_source 0 dc {vdd/2} pwl(0 {vdd/2} 100p {vdd/2} {100p+tedge} {vdd/2+0.04})
rfilter filter_source vctl_filter {4e3*rscale}
cfilter vctl_filter 0 {37e-15*cscale}
vtail_filter tail_filter 0 0.45
Xvtoi_filter vctl_filter vmid ib_vtoi_filter tail_filter vdd 0 vtoi
ibias_filter ib_vtoi_filter 0 20u

* bias current scaled as the bias block scales it with rscale
vtail_track tail_track 0 0.45
rtrack vctl_source vctl_track {rsource}
Xvtoi_track vctl_track vmid ib_vtoi_track tail_track vdd 0 vtoi
ibias_track ib_vtoi_track 0 {20u/rscale}

.control
op
let isup = (-i(vsup) - i(vtail) - i(vtail_filter) - i(vtail_track))/3*1e6
echo "supply_ua = $&isup"

* transfer at each tail level
foreach vt 0.35 0.45 0.5 0.58
  alter vtail dc = $vt
  dc vctl -0.15 0.15 1m
  let itail = i(vtail)
  let g = deriv(itail)
  let i0 = itail[150]*1e6
  let g0 = g[150]*1e3
  let chord_pos = (itail[210] - itail[150])/0.06/g[150]
  let chord_neg = (itail[150] - itail[90])/0.06/g[150]
  let inner = g[90,210]
  let gmin60 = vecmin(inner)/g[150]
  let gmax60 = vecmax(inner)/g[150]
  let slope_min = vecmin(g)*1e3
  let i_low = itail[0]*1e6
  let i_high = itail[300]*1e6
  echo "i0_ua_$vt = $&i0"
  echo "g0_ms_$vt = $&g0"
  echo "chord_plus60_$vt = $&chord_pos"
  echo "chord_minus60_$vt = $&chord_neg"
  echo "g_min_60_$vt = $&gmin60"
  echo "g_max_60_$vt = $&gmax60"
  echo "slope_min_ms_$vt = $&slope_min"
  echo "i_minus150_ua_$vt = $&i_low"
  echo "i_plus150_ua_$vt = $&i_high"
end
alter vtail dc = 0.45
let track = i(vtail_track)
let gtrack = deriv(track)
let i0_track = track[150]*1e6
let g0_track = gtrack[150]*1e3
let ratio_track = gtrack[150]/track[150]
let chord_track_pos = (track[210] - track[150])/0.06/gtrack[150]
let chord_track_neg = (track[150] - track[90])/0.06/gtrack[150]
echo "i0_ua_tracking = $&i0_track"
echo "g0_ms_tracking = $&g0_track"
echo "g_over_i0_per_v_tracking = $&ratio_track"
echo "chord_plus60_tracking = $&chord_track_pos"
echo "chord_minus60_tracking = $&chord_track_neg"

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
meas tran t_in when v(vctl)={vdd/2+0.02} rise=1
meas tran t_out when itail={(base+top)/2} rise=1
meas tran t_in_filter when v(vctl_filter)={vdd/2+0.02} rise=1
meas tran t_out_filter when iflt={(base+top)/2} rise=1
meas tran pulse_charge integ itail from=690p to=1.1n
let delay_ps = (t_out - t_in)*1e12
let filter_step_ps = (t_out_filter - 100p)*1e12
let ideal_charge = (top - base)/0.04*0.08*60p
let excess = pulse_charge - base*410p
let pulse_ratio = excess/ideal_charge
echo "step_delay_ps = $&delay_ps"
echo "filter_step_50pct_ps = $&filter_step_ps"
echo "pulse_charge_ratio = $&pulse_ratio"
.endc
.end
