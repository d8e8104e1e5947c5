divider bench, power-up with the clock running and with the clock held
.param fclk=4e9 period={1/fclk} tramp=0.5n tgo=3n
.param tstart={tgo+32*period}
.option method=trap

* supply ramp, clock scaled with it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdiv vdiv 0 pwl(0 0 {tramp} {vdd})
vpulse unit 0 pulse(0 1 {period/4} {tedge} {tedge} {period/2-tedge} {period})
eclock source 0 value={v(unit)*v(vdd)}
rclock source clk {rsource}
xdiv clk 0 div8 div16 div16b vdiv 0 divider

* second divider, clock held low until tgo
vhold hold 0 pulse(0 {vdd} {tgo} {tedge} {tedge} {period/2-tedge} {period})
rhold hold clkhold {rsource}
xhold clkhold 0 hold8 hold16 hold16b vdd 0 divider

* stand-in loads, the devices of INVx1_ASAP7_75t_R
Nload8n load8 div8 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload8p load8 div8 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16n load16 div16 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16p load16 div16 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bn load16b div16b 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bp load16b div16b vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold8n loadhold8 hold8 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold8p loadhold8 hold8 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold16n loadhold16 hold16 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold16p loadhold16 hold16 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold16bn loadhold16b hold16b 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nhold16bp loadhold16b hold16b vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
cload8 div8 0 {1e-15+cwire}
cload16 div16 0 {cwire}
cload16b div16b 0 {cwire}
chold8 hold8 0 {1e-15+cwire}
chold16 hold16 0 {cwire}
chold16b hold16b 0 {cwire}

.tran 0.5p {tstart+36*period} 0 {min(1p, period/50)}

* steady division
.meas tran t16a when v(div16)={vdd/2} rise=1 td={tstart}
.meas tran t16b when v(div16)={vdd/2} rise=2 td={tstart}
.meas tran ratio16 param='(t16b-t16a)/period'
.meas tran t8a when v(div8)={vdd/2} rise=1 td={tstart}
.meas tran t8b when v(div8)={vdd/2} rise=2 td={tstart}
.meas tran ratio8 param='(t8b-t8a)/period'
.meas tran f16a when v(div16)={vdd/2} fall=1 td={tstart}
.meas tran duty16_pct param='100*(f16a>t16a ? f16a-t16a : f16a-t16a+16*period)/(16*period)'

* first divided cycle from two clock periods after the supply ramp
.meas tran ramp2 when v(div16)={vdd/2} rise=1 td={tramp+2*period}
.meas tran ramp3 when v(div16)={vdd/2} rise=2 td={tramp+2*period}
.meas tran ratio16_ramp param='(ramp3-ramp2)/period'

* first divided cycle from two clock periods after the held clock starts
.meas tran hold2 when v(hold16)={vdd/2} rise=1 td={tgo+2*period}
.meas tran hold3 when v(hold16)={vdd/2} rise=2 td={tgo+2*period}
.meas tran ratio16_hold param='(hold3-hold2)/period'
.meas tran hold8a when v(hold8)={vdd/2} rise=1 td={tgo+2*period}
.meas tran hold8b when v(hold8)={vdd/2} rise=2 td={tgo+2*period}
.meas tran ratio8_hold param='(hold8b-hold8a)/period'

* skew of the complementary pair, wrapped into half a divided cycle
.meas tran x16bf when v(div16b)={vdd/2} fall=1 td={tstart}
.meas tran x16br when v(div16b)={vdd/2} rise=1 td={tstart}
.meas tran d16r param='t16a-x16bf'
.meas tran d16f param='f16a-x16br'
.meas tran skew_rise_ps param='1e12*(d16r>8*period ? d16r-16*period : (d16r<-8*period ? d16r+16*period : d16r))'
.meas tran skew_fall_ps param='1e12*(d16f>8*period ? d16f-16*period : (d16f<-8*period ? d16f+16*period : d16f))'

.meas tran idiv avg i(vdiv) from={tstart} to={tstart+16*period}
.meas tran power_mw param='-1e3*idiv*vdd'
.end
