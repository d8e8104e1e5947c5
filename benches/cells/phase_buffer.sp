phase_buffer bench, eight buffers on a stand-in ring
.param fosc=4e9 period={1/fosc} swing=0.5 redge=40p rring=3k
.param tstart={40*period}
.option method=trap
vdd vdd 0 pwl(0 0 0.5n {vdd})
vbuf vbuf 0 pwl(0 0 0.5n {vdd})

* stand-in ring phases
v0 s0 0 pulse(0 {swing} {0*period/8} {redge} {redge} {period/2-redge} {period})
v1 s1 0 pulse(0 {swing} {1*period/8} {redge} {redge} {period/2-redge} {period})
v2 s2 0 pulse(0 {swing} {2*period/8} {redge} {redge} {period/2-redge} {period})
v3 s3 0 pulse(0 {swing} {3*period/8} {redge} {redge} {period/2-redge} {period})
v4 s4 0 pulse(0 {swing} {4*period/8} {redge} {redge} {period/2-redge} {period})
v5 s5 0 pulse(0 {swing} {5*period/8} {redge} {redge} {period/2-redge} {period})
v6 s6 0 pulse(0 {swing} {6*period/8} {redge} {redge} {period/2-redge} {period})
v7 s7 0 pulse(0 {swing} {7*period/8} {redge} {redge} {period/2-redge} {period})
r0 s0 p0 {rring}
r1 s1 p1 {rring}
r2 s2 p2 {rring}
r3 s3 p3 {rring}
r4 s4 p4 {rring}
r5 s5 p5 {rring}
r6 s6 p6 {rring}
r7 s7 p7 {rring}

* buffers and sampler loads
x0 p0 0 out0 vbuf 0 phase_buffer
x1 p1 0 out1 vbuf 0 phase_buffer
x2 p2 0 out2 vbuf 0 phase_buffer
x3 p3 0 out3 vbuf 0 phase_buffer
x4 p4 0 out4 vbuf 0 phase_buffer
x5 p5 0 out5 vbuf 0 phase_buffer
x6 p6 0 out6 vbuf 0 phase_buffer
x7 p7 0 out7 vbuf 0 phase_buffer
c0 out0 0 {csampler+cwire}
c1 out1 0 {csampler+cwire}
c2 out2 0 {csampler+cwire}
c3 out3 0 {csampler+cwire}
c4 out4 0 {csampler+cwire}
c5 out5 0 {csampler+cwire}
c6 out6 0 {csampler+cwire}
c7 out7 0 {csampler+cwire}

* p0 also clocks the divider
xdiv out0 0 div8 div16 div16b vdd 0 divider
Nload8n load8 div8 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload8p load8 div8 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16n load16 div16 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16p load16 div16 vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bn load16b div16b 0 0 nmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
Nload16bp load16b div16b vdd vdd pmos_rvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
cload8 div8 0 {1e-15+cwire}
cload16 div16 0 {cwire}
cload16b div16b 0 {cwire}

.tran 0.5p {tstart+2*period} 0 1p

* edges after settling
.meas tran r0 when v(out0)={vdd/2} rise=1 td={tstart}
.meas tran r1 when v(out1)={vdd/2} rise=1 td={tstart}
.meas tran r2 when v(out2)={vdd/2} rise=1 td={tstart}
.meas tran r3 when v(out3)={vdd/2} rise=1 td={tstart}
.meas tran r4 when v(out4)={vdd/2} rise=1 td={tstart}
.meas tran r5 when v(out5)={vdd/2} rise=1 td={tstart}
.meas tran r6 when v(out6)={vdd/2} rise=1 td={tstart}
.meas tran r7 when v(out7)={vdd/2} rise=1 td={tstart}
.meas tran f0 when v(out0)={vdd/2} fall=1 td={tstart}
.meas tran f1 when v(out1)={vdd/2} fall=1 td={tstart}
.meas tran f2 when v(out2)={vdd/2} fall=1 td={tstart}
.meas tran f3 when v(out3)={vdd/2} fall=1 td={tstart}
.meas tran f4 when v(out4)={vdd/2} fall=1 td={tstart}
.meas tran f5 when v(out5)={vdd/2} fall=1 td={tstart}
.meas tran f6 when v(out6)={vdd/2} fall=1 td={tstart}
.meas tran f7 when v(out7)={vdd/2} fall=1 td={tstart}
.meas tran rin1 when v(p1)={swing/2} rise=1 td={tstart-period/2+period/8}
.meas tran delay_ps param='1e12*(r1-rin1)'

* duty cycle
.meas tran duty0_pct param='100*(f0>r0 ? f0-r0 : f0-r0+period)/period'
.meas tran duty1_pct param='100*(f1>r1 ? f1-r1 : f1-r1+period)/period'
.meas tran duty2_pct param='100*(f2>r2 ? f2-r2 : f2-r2+period)/period'
.meas tran duty3_pct param='100*(f3>r3 ? f3-r3 : f3-r3+period)/period'
.meas tran duty4_pct param='100*(f4>r4 ? f4-r4 : f4-r4+period)/period'
.meas tran duty5_pct param='100*(f5>r5 ? f5-r5 : f5-r5+period)/period'
.meas tran duty6_pct param='100*(f6>r6 ? f6-r6 : f6-r6+period)/period'
.meas tran duty7_pct param='100*(f7>r7 ? f7-r7 : f7-r7+period)/period'

* spacing error of rising edges, wrapped into one period
.meas tran e01 param='1e12*((r1>r0 ? r1-r0 : r1-r0+period)-period/8)'
.meas tran e12 param='1e12*((r2>r1 ? r2-r1 : r2-r1+period)-period/8)'
.meas tran e23 param='1e12*((r3>r2 ? r3-r2 : r3-r2+period)-period/8)'
.meas tran e34 param='1e12*((r4>r3 ? r4-r3 : r4-r3+period)-period/8)'
.meas tran e45 param='1e12*((r5>r4 ? r5-r4 : r5-r4+period)-period/8)'
.meas tran e56 param='1e12*((r6>r5 ? r6-r5 : r6-r5+period)-period/8)'
.meas tran e67 param='1e12*((r7>r6 ? r7-r6 : r7-r6+period)-period/8)'
.meas tran e70 param='1e12*((r0>r7 ? r0-r7 : r0-r7+period)-period/8)'
.meas tran spacing_error_ps param='max(max(max(abs(e01),abs(e12)),max(abs(e23),abs(e34))),max(max(abs(e45),abs(e56)),max(abs(e67),abs(e70))))'

* duty of p1 a few cycles after the ring starts
.meas tran r1early when v(out1)={vdd/2} rise=1 td={10*period}
.meas tran f1early when v(out1)={vdd/2} fall=1 td={10*period}
.meas tran duty1_early_pct param='100*(f1early>r1early ? f1early-r1early : f1early-r1early+period)/period'

* supply and input charge over whole cycles
.meas tran ibuf avg i(vbuf) from={tstart-2*period} to={tstart}
.meas tran power_mw param='-1e3*ibuf*vdd'
.meas tran qin integ i(v0) from={tstart-period} to={tstart-period/2}
.meas tran cin_ff param='-1e15*qin/swing'
.end
