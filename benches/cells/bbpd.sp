bbpd decision point against ref_clk, vernier sweep of the divider edge

* the divider period is 1 ps longer than the reference, so its edge walks past ref_clk by 1 ps a cycle
.param period={1/fref}
.param start=1n
.param lead=12p
.param cycles=25
.param step=1p

.csparam period={period}
.csparam start={start}
.csparam lead={lead}
.csparam cycles={cycles}
.csparam step={step}
.csparam vhalf={vdd/2}
.csparam tstop={start+(cycles+0.5)*period}
* a 2 ps step ended some runs with a time step too small at a divider edge
.csparam tmax=1p

* supplies
Vdd_rise vdd_rise 0 {vdd}
Vdd_fall vdd_fall 0 {vdd}
Vdd_load vdd_load 0 {vdd}

* reference
Vref ref_source 0 pulse(0 {vdd} {start} {tedge} {tedge} {period/2-tedge} {period})
Rref ref_source ref_clk {rsource}

* divider rising at the reference edge
Vdiv_rise div_rise_source 0 pulse(0 {vdd} {start-lead} {tedge} {tedge} {period/2-tedge} {period+step})
Vdivb_rise divb_rise_source 0 pulse({vdd} 0 {start-lead} {tedge} {tedge} {period/2-tedge} {period+step})
Rdiv_rise div_rise_source div_rise {rsource}
Rdivb_rise divb_rise_source divb_rise {rsource}

* divider falling at the reference edge
Vdiv_fall div_fall_source 0 pulse({vdd} 0 {start-lead} {tedge} {tedge} {period/2-tedge} {period+step})
Vdivb_fall divb_fall_source 0 pulse(0 {vdd} {start-lead} {tedge} {tedge} {period/2-tedge} {period+step})
Rdiv_fall div_fall_source div_fall {rsource}
Rdivb_fall divb_fall_source divb_fall {rsource}

Xrise ref_clk div_rise divb_rise late_rise vdd_rise 0 bbpd
Xfall ref_clk div_fall divb_fall late_fall vdd_fall 0 bbpd

* next stage, the devices of INVx1_ASAP7_75t_R written out because kit cells are only pulled in for cells/
Nload_rise_n load_rise late_rise 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload_rise_p load_rise late_rise vdd_load vdd_load pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload_fall_n load_fall late_fall 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload_fall_p load_fall late_fall vdd_load vdd_load pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Cl1 late_rise 0 {cwire}
Cl2 late_fall 0 {cwire}
Cl3 load_rise 0 {cwire}
Cl4 load_fall 0 {cwire}

.option method=trap

.control
tran 1p $&tstop 0 $&tmax

* pin delays behind the source resistors
meas tran ref_pin_delay trig v(ref_source) val=$&vhalf rise=1 targ v(ref_clk) val=$&vhalf rise=1
meas tran div_pin_delay trig v(div_rise_source) val=$&vhalf rise=1 targ v(div_rise) val=$&vhalf rise=1

* sense amplifier resolution with the divider edge 12 ps early
meas tran resolve_delay trig v(ref_clk) val=$&vhalf rise=1 targ v(xrise.out_a) val=$&vhalf fall=1

* supply current over the sweep
meas tran supply_current avg i(vdd_rise) from=$&start to=$&tstop

let pin_skew = div_pin_delay - ref_pin_delay
let resolve = resolve_delay * 1e12
let current = -supply_current * 1e6
linearize v(late_rise) v(late_fall)
let dt = time[1] - time[0]

* late sampled halfway through the low phase of every cycle
let k = 0
let first_rise = -1
let first_fall = -1
let ripple_rise = 0
let ripple_fall = 0
while k < cycles
  let index = floor((start + (k + 0.75) * period) / dt)
  let sample_rise = v(late_rise)[index]
  let sample_fall = v(late_fall)[index]
  if sample_rise > vhalf
    if first_rise < 0
      let first_rise = k
    end
  else
    if first_rise >= 0
      let ripple_rise = ripple_rise + 1
    end
  end
  if sample_fall < vhalf
    if first_fall < 0
      let first_fall = k
    end
  else
    if first_fall >= 0
      let ripple_fall = ripple_fall + 1
    end
  end
  let k = k + 1
end
if first_rise < 1 | first_fall < 1
  echo "error: no switch-over inside the sweep"
end

* divider edge against ref_clk at the pins, halfway between the cycles either side of the switch
let point_rise = (-lead + (first_rise - 0.5) * step + tran1.pin_skew) * 1e12
let point_fall = (-lead + (first_fall - 0.5) * step + tran1.pin_skew) * 1e12
let decision_point = (point_rise + point_fall) / 2
let offset = (point_rise - point_fall) / 2
let resolve = tran1.resolve
let current = tran1.current

echo "bbpd_point_rise_ps = $&point_rise"
echo "bbpd_point_fall_ps = $&point_fall"
echo "bbpd_decision_point_ps = $&decision_point"
echo "bbpd_offset_ps = $&offset"
echo "bbpd_ripple_rise = $&ripple_rise"
echo "bbpd_ripple_fall = $&ripple_fall"
echo "bbpd_resolve_ps = $&resolve"
echo "bbpd_current_ua = $&current"
.endc

.end
