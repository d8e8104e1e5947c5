dac testbench
.param start=2n dwell=200p
vsup vdd 0 {vdd}
ibias ib_dac 0 20u
ibias_step ib_step 0 20u

* every code in turn
vsweep0 sweep0 0 pulse(0 {vdd} {start+1*dwell} {tedge} {tedge} {1*dwell-tedge} {2*dwell})
rsweep0 sweep0 code0 {rsource}
vsweep1 sweep1 0 pulse(0 {vdd} {start+2*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell})
rsweep1 sweep1 code1 {rsource}
vsweep2 sweep2 0 pulse(0 {vdd} {start+4*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell})
rsweep2 sweep2 code2 {rsource}
vsweep3 sweep3 0 pulse(0 {vdd} {start+8*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell})
rsweep3 sweep3 code3 {rsource}
vsweep4 sweep4 0 pulse(0 {vdd} {start+16*dwell} {tedge} {tedge} {16*dwell-tedge} {32*dwell})
rsweep4 sweep4 code4 {rsource}
vsweep5 sweep5 0 pulse(0 {vdd} {start+32*dwell} {tedge} {tedge} {32*dwell-tedge} {64*dwell})
rsweep5 sweep5 code5 {rsource}
vsweep6 sweep6 0 pulse(0 {vdd} {start+64*dwell} {tedge} {tedge} {64*dwell-tedge} {128*dwell})
rsweep6 sweep6 code6 {rsource}
vsweep7 sweep7 0 pulse(0 {vdd} {start+128*dwell} {tedge} {tedge} {128*dwell-tedge} {256*dwell})
rsweep7 sweep7 code7 {rsource}
vtail tail 0 0.45
Xsweep code0 code1 code2 code3 code4 code5 code6 code7 ib_dac tail vdd 0 dac

* carries and 16 LSB steps
* sequence 127 128 127 143 127 111 16 15 16 239 240 239, 1 ns each
vstep0 step0 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+7n} 0 {start+7n+tedge} {vdd} {start+8n} {vdd} {start+8n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd} {start+10n} {vdd} {start+10n+tedge} 0 {start+11n} 0 {start+11n+tedge} {vdd})
rstep0 step0 step_code0 {rsource}
vstep1 step1 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+7n} 0 {start+7n+tedge} {vdd} {start+8n} {vdd} {start+8n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd} {start+10n} {vdd} {start+10n+tedge} 0 {start+11n} 0 {start+11n+tedge} {vdd})
rstep1 step1 step_code1 {rsource}
vstep2 step2 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+7n} 0 {start+7n+tedge} {vdd} {start+8n} {vdd} {start+8n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd} {start+10n} {vdd} {start+10n+tedge} 0 {start+11n} 0 {start+11n+tedge} {vdd})
rstep2 step2 step_code2 {rsource}
vstep3 step3 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+7n} 0 {start+7n+tedge} {vdd} {start+8n} {vdd} {start+8n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd} {start+10n} {vdd} {start+10n+tedge} 0 {start+11n} 0 {start+11n+tedge} {vdd})
rstep3 step3 step_code3 {rsource}
vstep4 step4 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+3n} {vdd} {start+3n+tedge} 0 {start+4n} 0 {start+4n+tedge} {vdd} {start+5n} {vdd} {start+5n+tedge} 0 {start+6n} 0 {start+6n+tedge} {vdd} {start+7n} {vdd} {start+7n+tedge} 0 {start+8n} 0 {start+8n+tedge} {vdd} {start+9n} {vdd} {start+9n+tedge} 0 {start+10n} 0 {start+10n+tedge} {vdd} {start+11n} {vdd} {start+11n+tedge} 0)
rstep4 step4 step_code4 {rsource}
vstep5 step5 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+3n} {vdd} {start+3n+tedge} 0 {start+4n} 0 {start+4n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd})
rstep5 step5 step_code5 {rsource}
vstep6 step6 0 pwl(0 {vdd} {start+1n} {vdd} {start+1n+tedge} 0 {start+2n} 0 {start+2n+tedge} {vdd} {start+3n} {vdd} {start+3n+tedge} 0 {start+4n} 0 {start+4n+tedge} {vdd} {start+6n} {vdd} {start+6n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd})
rstep6 step6 step_code6 {rsource}
vstep7 step7 0 pwl(0 0 {start+1n} 0 {start+1n+tedge} {vdd} {start+2n} {vdd} {start+2n+tedge} 0 {start+3n} 0 {start+3n+tedge} {vdd} {start+4n} {vdd} {start+4n+tedge} 0 {start+9n} 0 {start+9n+tedge} {vdd})
rstep7 step7 step_code7 {rsource}
vtail_step tail_step 0 0.45
Xstep step_code0 step_code1 step_code2 step_code3 step_code4 step_code5 step_code6 step_code7 ib_step tail_step vdd 0 dac

.option method=trap klu
.tran 1p 53.2n 0 5p uic

.control
run
linearize i(vtail) i(vtail_step)
let sweep_current = i(vtail)
let step_current = i(vtail_step)
let offset = 2000
let window = vector(200)

* average per code over the second half of its dwell
let average = vector(256)
let n = 0
while n < 256
  let first = offset + n*200 + 100
  let average[n] = mean(sweep_current[first, first + 99])
  let n = n + 1
end

let full_scale = (average[255] - average[0])*1e6
let lsb = (average[255] - average[0])/255
let lsb_ua = lsb*1e6
let zero_ua = average[0]*1e6
let step = (average[1,255] - average[0,254])/lsb
let min_step = vecmin(step)
let max_step = vecmax(step)
let monotonic = min_step gt 0
let inl = (average - average[0])/lsb - vector(256)
let inl_max = vecmax(abs(inl))

* last excursion beyond half an LSB after each sweep edge
let sweep_edge = vector(256)*0
let n = 1
while n < 256
  let first = offset + n*200
  let excursion = (abs(sweep_current[first, first + 199] - average[n]) gt 0.5*lsb)*window
  let sweep_edge[n] = vecmax(excursion)
  let n = n + 1
end
let sweep_settle = vecmax(sweep_edge)

* settling after the 1 and 16 LSB steps, the two long jumps left out
let step_edge = vector(12)*0
foreach k 1 2 3 4 5 7 8 10 11
  let first = offset + $k*1000
  let final = mean(step_current[first + 700, first + 999])
  let excursion = (abs(step_current[first, first + 999] - final) gt 0.5*lsb)*vector(1000)
  let step_edge[$k] = vecmax(excursion)
end
let settle = vecmax(step_edge)

echo "dac_full_scale_ua = $&full_scale"
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_zero_code_ua = $&zero_ua"
echo "dac_min_step_lsb = $&min_step"
echo "dac_max_step_lsb = $&max_step"
echo "dac_monotonic = $&monotonic"
echo "dac_inl_lsb = $&inl_max"
echo "dac_settle_ps = $&settle"
echo "dac_sweep_settle_ps = $&sweep_settle"
wrdata average.txt average
.endc
.end
