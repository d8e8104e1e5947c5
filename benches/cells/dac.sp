dac testbench
vsup vdd 0 {vdd}
vtail tail 0 0.45
ibias ib_dac 0 20u

* code bits from one swept source
vsweep sweep 0 0
bcode0 code0 0 v={vdd}*(floor(v(sweep)/1+1e-3) - 2*floor(v(sweep)/2+1e-3))
bcode1 code1 0 v={vdd}*(floor(v(sweep)/2+1e-3) - 2*floor(v(sweep)/4+1e-3))
bcode2 code2 0 v={vdd}*(floor(v(sweep)/4+1e-3) - 2*floor(v(sweep)/8+1e-3))
bcode3 code3 0 v={vdd}*(floor(v(sweep)/8+1e-3) - 2*floor(v(sweep)/16+1e-3))
bcode4 code4 0 v={vdd}*(floor(v(sweep)/16+1e-3) - 2*floor(v(sweep)/32+1e-3))
bcode5 code5 0 v={vdd}*(floor(v(sweep)/32+1e-3) - 2*floor(v(sweep)/64+1e-3))
bcode6 code6 0 v={vdd}*(floor(v(sweep)/64+1e-3) - 2*floor(v(sweep)/128+1e-3))
bcode7 code7 0 v={vdd}*(floor(v(sweep)/128+1e-3) - 2*floor(v(sweep)/256+1e-3))
Xdac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac tail vdd 0 dac

.control
* every code at 0.45 V
dc vsweep 0 255 1
let itail = i(vtail)
let codes = vector(256)
let full = (itail[255] - itail[0])*1e6
let lsb = (itail[255] - itail[0])/255
let steps = (itail[1,255] - itail[0,254])/lsb
let step_min = vecmin(steps)
let dnl_min = step_min - 1
let dnl_max = vecmax(steps) - 1
let inl = (itail - itail[0])/lsb - codes
let inl_min = vecmin(inl)
let inl_max = vecmax(inl)
let lsb_ua = lsb*1e6
let zero_ua = itail[0]*1e6
let internal = mean(-i(vsup) - itail)*1e6
echo "full_scale_ua = $&full"
echo "lsb_ua = $&lsb_ua"
echo "zero_code_ua = $&zero_ua"
echo "min_step_lsb = $&step_min"
echo "dnl_min_lsb = $&dnl_min"
echo "dnl_max_lsb = $&dnl_max"
echo "inl_min_lsb = $&inl_min"
echo "inl_max_lsb = $&inl_max"
echo "supply_less_tail_ua = $&internal"

* around the middle carry at the other tail levels
foreach vt 0.35 0.58
  alter vtail dc = $vt
  dc vsweep 112 128 1
  let itail = i(vtail)
  let steps = (itail[1,16] - itail[0,15])/lsb
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let mid = itail[16]*1e6
  echo "code128_ua_$vt = $&mid"
  echo "min_step_112_128_lsb_$vt = $&step_min"
  echo "max_step_112_128_lsb_$vt = $&step_max"
end
.endc
.end
