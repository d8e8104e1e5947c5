charge pump currents, code steps and up/down match
.option method=trap
.param shift=0 bit0=0 bit1=0 bit2=0 enable=1

vsupply vdd 0 {vdd}
vground vss 0 0

* bias block, its other outputs on their consumers' diodes
vpd pd 0 0
Xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss bias
Ntail_load ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Ndac_load ib_dac ib_dac vdd vdd pmos_slvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Nvtoi_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

vcontrol vctl 0 {vdd/2+shift}
vcpon cp_on 0 {enable*vdd}
vpump0 pump0 0 {bit0*vdd}
vpump1 pump1 0 {bit1*vdd}
vpump2 pump2 0 {bit2*vdd}

* steering inputs: up alone, down alone, then both
* pulses are held to 300 ps because longer ones walk the dump node and bias the matching loop
vupin upin 0 pwl(0 0 20n 0 {20n+tedge} {vdd} 20.3n {vdd} {20.3n+tedge} 0 28n 0 {28n+tedge} {vdd} 28.3n {vdd} {28.3n+tedge} 0)
vupbin upbin 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 20.3n 0 {20.3n+tedge} {vdd} 28n {vdd} {28n+tedge} 0 28.3n 0 {28.3n+tedge} {vdd})
vdnin dnin 0 pwl(0 0 24n 0 {24n+tedge} {vdd} 24.3n {vdd} {24.3n+tedge} 0 28n 0 {28n+tedge} {vdd} 28.3n {vdd} {28.3n+tedge} 0)
vdnbin dnbin 0 pwl(0 {vdd} 24n {vdd} {24n+tedge} 0 24.3n 0 {24.3n+tedge} {vdd} 28n {vdd} {28n+tedge} 0 28.3n 0 {28.3n+tedge} {vdd})
rup upin up {rsource}
rupb upbin upb {rsource}
rdn dnin dn {rsource}
rdnb dnbin dnb {rsource}

xpump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp vctl vdd vss charge_pump

.ic v(xpump.dump)={vdd/2+shift} v(xpump.vsense)={vdd/2+shift}

.control
let iups = vector(8)
let worst = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      let code = 4 * $b2 + 2 * $b1 + $b0
      foreach value -0.15 0 0.15
        alterparam shift = $value
        reset
        save i(vcontrol) i(vsupply)
        tran 1p 28.6n 0 4p
        meas tran iup avg i(vcontrol) from=20.1n to=20.3n
        meas tran idn avg i(vcontrol) from=24.1n to=24.3n
        meas tran inet avg i(vcontrol) from=28.1n to=28.3n
        meas tran isupply avg i(vsupply) from=15n to=19n
        let up_current = iup
        let down_current = -idn
        let mismatch = 200 * (up_current - down_current) / (up_current + down_current)
        let overlap = 100 * inet / ((up_current + down_current) / 2)
        if abs(mismatch) > worst
          let worst = abs(mismatch)
        end
        if abs(overlap) > worst
          let worst = abs(overlap)
        end
        if $value = 0
          let iups[code] = up_current
          echo "iup_code$&code = $&up_current"
          echo "idn_code$&code = $&down_current"
          echo "supply_code$&code = $&isupply"
        end
        echo "case code $&code vctl-vmid $value: mismatch_pct = $&mismatch overlap_pct = $&overlap"
      end
    end
  end
end
echo "mismatch_worst_pct = $&worst"
foreach step 1 2 3 4 5 6 7
  let ratio = iups[$step] / iups[$step - 1]
  echo "step_ratio_$step = $&ratio"
end
let ratio = iups[7] / iups[0]
echo "span_ratio = $&ratio"

alterparam enable = 0
alterparam shift = 0
reset
save i(vcontrol) i(vsupply)
tran 1p 28.6n 0 4p
meas tran iup avg i(vcontrol) from=20.1n to=20.3n
meas tran idn avg i(vcontrol) from=24.1n to=24.3n
meas tran inet avg i(vcontrol) from=28.1n to=28.3n
meas tran isupply avg i(vsupply) from=15n to=19n
let ioff = iup
echo "disabled_current = $&ioff"
echo "disabled_supply = $&isupply"
.endc
.end
