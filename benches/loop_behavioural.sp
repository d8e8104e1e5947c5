eldring loop on behavioural blocks
* oscillator, divider, detectors, pump and dac written as equations; the accumulator is the rtl
* through d_cosim, in accumulator.cir beside the deck

.param fcenter=4.0e9 code_center=128 hz_per_lsb=3.9e6 kt=6.5e9 icp=18.5u rloop={4e3*rscale} cshunt={37e-15*cscale}
.param delay_ref=1n step=40e-12 step_cycle=12 cycles=60
.param period={1/fref}

vsupply vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* reference, stepped late by step from step_cycle on
vref_early ref_early 0 pulse(0 {vdd} {delay_ref} {tedge} {tedge} {period/2-tedge} {period})
vref_late ref_late 0 pulse(0 {vdd} {delay_ref+step} {tedge} {tedge} {period/2-tedge} {period})
bref ref_clk 0 v = time < {delay_ref + (step_cycle - 0.5) * period} ? v(ref_early) : v(ref_late)

* oscillator phase in cycles, from the proportional and integral currents
bfrequency 0 phase i = {fcenter} + {kt}*(v(vctl)-v(vmid)) + {hz_per_lsb}*(v(code)-{code_center})
cphase phase 0 1
rphase phase 0 1e15
.ic v(phase)={-fcenter*delay_ref}

* divide by 16, rising as the phase passes each multiple of 16 cycles
bdivider div16 0 v = {vdd/2}*(1 + tanh(60*sin(3.14159265*v(phase)/8)))
bdivider_b div16b 0 v = {vdd} - v(div16)

* tristate pfd with delayed reset
aclocks [ref_clk div16] [ref_d div_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aup high ref_d low reset up_d up_nd flop
adown high div_d low reset down_d down_nd flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
areset [up_d down_d] reset gate_and
.model gate_and d_and(rise_delay=35p fall_delay=1p)
ahigh high pull_up
.model pull_up d_pullup
alow low pull_down
.model pull_down d_pulldown
apump [up_d down_d] [up down] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump into the resistor and shunt capacitor
bpump vmid vctl i = {icp}*(v(up)-v(down))/{vdd}
rloop vctl vmid {rloop}
cshunt vctl 0 {cshunt}

* bang-bang detector, late when div16 is still low at the rising reference edge
abbpd div_nd ref_d low low late_d early_d flop
ainvert div_d div_nd gate_not
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
alate [late_d] [late] to_analog

* accumulator and dac
.include accumulator.cir
bcode code 0 v = (v(code_n0)<{vdd/2}) + 2*(v(code_n1)<{vdd/2}) + 4*(v(code_n2)<{vdd/2}) + 8*(v(code_n3)<{vdd/2})
+ + 16*(v(code_n4)<{vdd/2}) + 32*(v(code_n5)<{vdd/2}) + 64*(v(code_n6)<{vdd/2}) + 128*(v(code_n7)<{vdd/2})

.option method=trap
.tran 1p {delay_ref + cycles * period} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref_clk) v(div16) v(late) v(code) v(vctl)
.endc
.end
