bias testbench
.option method=trap
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vcons vddc 0 {vdd}
vpd pd_source 0 dc 0 pwl(0 0 0.6u 0 {0.6u+tedge} {vdd} 0.9u {vdd} {0.9u+tedge} 0)
rpd pd_source pd {rsource}
Xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd 0 bias

* consumer diodes
Ntail_p ib_tail ib_tail vtail vddc pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Ndac_p ib_dac ib_dac vdac vddc pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nvtoi_p ib_vtoi ib_vtoi vvtoi vddc pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Ncp_p ib_cp ib_cp vcp vddc pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
vmtail vddc vtail 0
vmdac vddc vdac 0
vmvtoi vddc vvtoi 0
vmcp vddc vcp 0

.control
* supply ramp, power-down and release at the corner temperature
tran 20p 1.4u 0 20p
let itail = i(vmtail)*1e6
meas tran settled find itail at=0.55u
meas tran start_at when itail=0.9*settled cross=1
meas tran pd_ua max itail from=0.8u to=0.9u
meas tran release_at when itail=0.9*settled cross=last
meas tran final_ua find itail at=1.4u
let start_ns = start_at*1e9
let release_ns = (release_at - 0.9u)*1e9
echo "startup_ns = $&start_ns"
echo "pd_leak_ua = $&pd_ua"
echo "release_ns = $&release_ns"

* temperature at each process
* ib_vtoi is the ptat core current alone, so it stays out of the spread of the summed outputs
foreach t 0 25 100
  option temp=$t
  op
  let itail = i(vmtail)*1e6
  let imin = i(vmtail)
  let imax = i(vmtail)
  foreach port vmdac vmcp
    if i($port) < imin
      let imin = i($port)
    end
    if i($port) > imax
      let imax = i($port)
    end
  end
  let match = (imax - imin)/imin*100
  let isup = -i(vsup)*1e6
  let power = (isup + 4*itail)*v(vdd)
  echo "iout_ua_t$t = $&itail"
  let iptat = i(vmvtoi)*1e6
  echo "ivtoi_ua_t$t = $&iptat"
  echo "iout_spread_pct_t$t = $&match"
  echo "isupply_ua_t$t = $&isup"
  echo "power_uw_t$t = $&power"
end

* rscale at 25 C
option temp=25
foreach r 0.8 1.0 1.2
  alterparam rscale = $r
  reset
  option temp=25
  op
  let itail = i(vmtail)*1e6
  echo "iout_ua_r$r = $&itail"
end
.endc
.end
