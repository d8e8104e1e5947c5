ring bench, band tuning, current gain, start-up and latch release
.param band=0 iextra=200u pdstart=0 latch=0 vic=0.45
.option method=trap
.save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(tail) i(vring) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

* supplies and bias
vdd vdd 0 {vdd}
vring vdd vdd_ring 0
iib ib_tail 0 20u
iextra vdd tail {iextra}

* controls
vpd pd 0 pwl(0 {vdd*pdstart} 0.5n {vdd*pdstart} {0.5n+tedge} 0)
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}

xring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 ring

* phase buffer loads
xbuffer0 p0 pd out0 vdd 0 phase_buffer
xbuffer1 p1 pd out1 vdd 0 phase_buffer
xbuffer2 p2 pd out2 vdd 0 phase_buffer
xbuffer3 p3 pd out3 vdd 0 phase_buffer
xbuffer4 p4 pd out4 vdd 0 phase_buffer
xbuffer5 p5 pd out5 vdd 0 phase_buffer
xbuffer6 p6 pd out6 vdd 0 phase_buffer
xbuffer7 p7 pd out7 vdd 0 phase_buffer
csampler0 out0 0 {csampler+cwire}
csampler1 out1 0 {csampler+cwire}
csampler2 out2 0 {csampler+cwire}
csampler3 out3 0 {csampler+cwire}
csampler4 out4 0 {csampler+cwire}
csampler5 out5 0 {csampler+cwire}
csampler6 out6 0 {csampler+cwire}
csampler7 out7 0 {csampler+cwire}
cwire0 p0 0 {cwire}
cwire1 p1 0 {cwire}
cwire2 p2 0 {cwire}
cwire3 p3 0 {cwire}
cwire4 p4 0 {cwire}
cwire5 p5 0 {cwire}
cwire6 p6 0 {cwire}
cwire7 p7 0 {cwire}

* a running phase pattern, or every complementary pair at the same level when latch=1
.ic v(p0)={vic} v(p1)={latch ? 0 : 0.85*vic} v(p2)={latch ? vic : 0.5*vic} v(p3)={latch ? 0 : 0.15*vic}
+ v(p4)={latch ? vic : 0} v(p5)={latch ? 0 : 0.15*vic} v(p6)={latch ? vic : 0.5*vic} v(p7)={latch ? 0 : 0.85*vic}

.control
set worst_spacing = 0
set worst_vtail = 0

* every band at 460, 560 and 660 uA
foreach bandnow 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set step = 0
  foreach extra 100e-6 200e-6 300e-6
    alterparam band = $bandnow
    alterparam iextra = $extra
    reset
    let stop = 1.0e-9 + 0.75e-9*(1 + 0.14*$bandnow)
    set stopnow = "$&stop"
    set fromnow = 0.8n
    tran 1p $stopnow 0 1p
    meas tran vt avg v(tail) from=$fromnow to=$stopnow
    meas tran iring avg i(vring) from=$fromnow to=$stopnow
    let half = vt/2
    set halfnow = "$&half"
    meas tran s0 when v(p0)=$halfnow rise=1 td=$fromnow
    meas tran s1 when v(p1)=$halfnow rise=1 td=$&s0
    meas tran s2 when v(p2)=$halfnow rise=1 td=$&s1
    meas tran s3 when v(p3)=$halfnow rise=1 td=$&s2
    meas tran s4 when v(p4)=$halfnow rise=1 td=$&s3
    meas tran s5 when v(p5)=$halfnow rise=1 td=$&s4
    meas tran s6 when v(p6)=$halfnow rise=1 td=$&s5
    meas tran s7 when v(p7)=$halfnow rise=1 td=$&s6
    meas tran s8 when v(p0)=$halfnow rise=1 td=$&s7
    let gaps = vector(8)
    let gaps[0] = s1 - s0
    let gaps[1] = s2 - s1
    let gaps[2] = s3 - s2
    let gaps[3] = s4 - s3
    let gaps[4] = s5 - s4
    let gaps[5] = s6 - s5
    let gaps[6] = s7 - s6
    let gaps[7] = s8 - s7
    let spacing = 1e12*maximum(abs(gaps - (s8 - s0)/8))
    let freq = 1e-9/(s8 - s0)
    let itail = iring - 20e-6 + $extra
    let itail_ua = 1e6*itail
    if spacing > $worst_spacing
      set worst_spacing = "$&spacing"
    end
    if vt > $worst_vtail
      set worst_vtail = "$&vt"
    end
    if $step = 0
      echo "freq_ghz_460ua_band$bandnow = $&freq"
      echo "vtail_460ua_band$bandnow = $&vt"
      echo "itail_ua_460ua_band$bandnow = $&itail_ua"
      set flow = "$&freq"
      set ilow = "$&itail"
    end
    if $step = 1
      let isupply_ua = 1e6*(iring + $extra)
      echo "freq_ghz_560ua_band$bandnow = $&freq"
      echo "vtail_560ua_band$bandnow = $&vt"
      echo "itail_ua_560ua_band$bandnow = $&itail_ua"
      echo "isupply_ua_560ua_band$bandnow = $&isupply_ua"
    end
    if $step = 2
      let beta = ln(freq/$flow)/ln(itail/$ilow)
      echo "freq_ghz_660ua_band$bandnow = $&freq"
      echo "vtail_660ua_band$bandnow = $&vt"
      echo "itail_ua_660ua_band$bandnow = $&itail_ua"
      echo "beta_band$bandnow = $&beta"
    end
    let next = $step + 1
    set step = "$&next"
  end
end
echo "spacing_error_ps_worst = $worst_spacing"
echo "vtail_max = $worst_vtail"

* release from power-down (every node low) and from the latched state
foreach mode 1 0
  foreach bandnow 0 15
    alterparam band = $bandnow
    alterparam iextra = 200e-6
    alterparam pdstart = $mode
    if $mode = 1
      alterparam latch = 0
    else
      alterparam latch = 1
    end
    reset
    * 6 ns, so that band 15 at ss and 0 C (1.5 GHz) still has a whole period after 4 ns
    tran 1p 6n 0 1p
    set fromnow = 4n
    meas tran vt avg v(tail) from=3n to=6n
    let half = vt/2
    set halfnow = "$&half"
    let swing = abs(v(p0) - v(p4))
    let level = 0.8*vt
    let release = $mode*0.5e-9
    meas tran running when swing=$&level rise=1 td=$&release
    let startup_ns = 1e9*(running - release)
    meas tran s0 when v(p0)=$halfnow rise=1 td=$fromnow
    meas tran s1 when v(p1)=$halfnow rise=1 td=$&s0
    meas tran s2 when v(p2)=$halfnow rise=1 td=$&s1
    meas tran s3 when v(p3)=$halfnow rise=1 td=$&s2
    meas tran s4 when v(p4)=$halfnow rise=1 td=$&s3
    meas tran s5 when v(p5)=$halfnow rise=1 td=$&s4
    meas tran s6 when v(p6)=$halfnow rise=1 td=$&s5
    meas tran s7 when v(p7)=$halfnow rise=1 td=$&s6
    meas tran s8 when v(p0)=$halfnow rise=1 td=$&s7
    let gaps = vector(8)
    let gaps[0] = s1 - s0
    let gaps[1] = s2 - s1
    let gaps[2] = s3 - s2
    let gaps[3] = s4 - s3
    let gaps[4] = s5 - s4
    let gaps[5] = s6 - s5
    let gaps[6] = s7 - s6
    let gaps[7] = s8 - s7
    let spacing = 1e12*maximum(abs(gaps - (s8 - s0)/8))
    let freq = 1e-9/(s8 - s0)
    if $mode = 1
      echo "startup_pd_ns_band$bandnow = $&startup_ns"
      echo "startup_pd_freq_ghz_band$bandnow = $&freq"
      echo "startup_pd_spacing_ps_band$bandnow = $&spacing"
    else
      echo "startup_latch_ns_band$bandnow = $&startup_ns"
      echo "startup_latch_freq_ghz_band$bandnow = $&freq"
      echo "startup_latch_spacing_ps_band$bandnow = $&spacing"
    end
  end
end

* 4 GHz band at 560 uA, also used for the cost of one period
alterparam band = 4
alterparam iextra = 200e-6
alterparam pdstart = 0
alterparam latch = 0
reset
tran 1p 8n 0 1p
set fromnow = 6n
meas tran vt avg v(tail) from=2n to=8n
let half = vt/2
set halfnow = "$&half"
    meas tran s0 when v(p0)=$halfnow rise=1 td=$fromnow
    meas tran s1 when v(p1)=$halfnow rise=1 td=$&s0
    meas tran s2 when v(p2)=$halfnow rise=1 td=$&s1
    meas tran s3 when v(p3)=$halfnow rise=1 td=$&s2
    meas tran s4 when v(p4)=$halfnow rise=1 td=$&s3
    meas tran s5 when v(p5)=$halfnow rise=1 td=$&s4
    meas tran s6 when v(p6)=$halfnow rise=1 td=$&s5
    meas tran s7 when v(p7)=$halfnow rise=1 td=$&s6
    meas tran s8 when v(p0)=$halfnow rise=1 td=$&s7
    let gaps = vector(8)
    let gaps[0] = s1 - s0
    let gaps[1] = s2 - s1
    let gaps[2] = s3 - s2
    let gaps[3] = s4 - s3
    let gaps[4] = s5 - s4
    let gaps[5] = s6 - s5
    let gaps[6] = s7 - s6
    let gaps[7] = s8 - s7
    let spacing = 1e12*maximum(abs(gaps - (s8 - s0)/8))
let freq = 1e-9/(s8 - s0)
echo "nominal_freq_ghz = $&freq"
echo "nominal_spacing_ps = $&spacing"
let out_half = v(vdd)[0]/2
meas tran o0 when v(out0)=$&out_half rise=1 td=6n
meas tran o1 when v(out1)=$&out_half rise=1 td=$&o0
meas tran o2 when v(out2)=$&out_half rise=1 td=$&o1
meas tran o3 when v(out3)=$&out_half rise=1 td=$&o2
meas tran o4 when v(out4)=$&out_half rise=1 td=$&o3
meas tran o5 when v(out5)=$&out_half rise=1 td=$&o4
meas tran o6 when v(out6)=$&out_half rise=1 td=$&o5
meas tran o7 when v(out7)=$&out_half rise=1 td=$&o6
meas tran o8 when v(out0)=$&out_half rise=1 td=$&o7
let gaps = vector(8)
let gaps[0] = o1 - o0
let gaps[1] = o2 - o1
let gaps[2] = o3 - o2
let gaps[3] = o4 - o3
let gaps[4] = o5 - o4
let gaps[5] = o6 - o5
let gaps[6] = o7 - o6
let gaps[7] = o8 - o7
let out_spacing = 1e12*maximum(abs(gaps - (o8 - o0)/8))
echo "nominal_buffer_spacing_ps = $&out_spacing"
let periods = 8e-9*freq*1e9
echo "cost_periods = $&periods"
rusage all
.endc
.end
