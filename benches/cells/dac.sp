dac testbench, operating point at every code, tail at its operating level and at its highest level
* mean v(tail) in oscillator runs: the target band at code 128 (0.495 to 0.496 V at tt, ss and ff), and
* band 0 at code 255, the highest, which differs by corner and is picked here by the supply
.param tail_level=0.496
.param tail_high={vdd > 0.72 ? 0.565 : (vdd < 0.68 ? 0.544 : 0.556)}
.csparam supply={vdd}
vsup vdd 0 {vdd}

* bias, one copy for each dac, on its own supply
vsup_bias vdd_bias 0 {vdd}
vpd pd 0 0
xbias pd ib_tail ib_bias ib_vtoi ib_cp vdd_bias 0 bias
xbias_high pd ib_tail_high ib_bias_high ib_vtoi_high ib_cp_high vdd_bias 0 bias
Nload_tail ib_tail ib_tail vdd_bias vdd_bias pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Nload_vtoi ib_vtoi ib_vtoi vdd_bias vdd_bias pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nload_cp ib_cp ib_cp vdd_bias vdd_bias pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nload_tail_high ib_tail_high ib_tail_high vdd_bias vdd_bias pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
Nload_vtoi_high ib_vtoi_high ib_vtoi_high vdd_bias vdd_bias pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Nload_cp_high ib_cp_high ib_cp_high vdd_bias vdd_bias pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
vsense ib_bias ib_dac 0
vsense_high ib_bias_high ib_dac_high 0
ifeed ib_dac 0 0
ifeed_high ib_dac_high 0 0
cwire_ib_dac ib_dac 0 {cwire}
cwire_ib_dac_high ib_dac_high 0 {cwire}

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcode7 code7 0 0

vtail tail 0 {tail_level}
xoperating code0 code1 code2 code3 code4 code5 code6 code7 0 ib_dac tail vdd 0 dac
vtail_high tail_high 0 {tail_high}
xhigh code0 code1 code2 code3 code4 code5 code6 code7 0 ib_dac_high tail_high vdd 0 dac

.control
* the bias's own current at code 0, then a current source in its place, because the bias has more
* than one DC solution and would slow every point
op
let feed = -vsense#branch
let feed_high = -vsense_high#branch
let tail_v = v(tail)
let tail_high_v = v(tail_high)
alter ifeed dc = $&feed
alter ifeed_high dc = $&feed_high
alter vsup_bias dc = 0
setplot const
let feed_ua = op1.feed*1e6
let tail_v = op1.tail_v
let tail_high_v = op1.tail_high_v
destroy op1

let average = vector(256)*0
let average_high = vector(256)*0
let line = vector(256)*0
let n = 0
while n < 256
  let bits = n
  let bit = 0
  while bit < 8
    let level = supply*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  op
  let value = vtail#branch
  let value_high = vtail_high#branch
  let gate = min(v(ib_dac), v(ib_dac_high))
  setplot const
  let average[n] = op1.value
  let average_high[n] = op1.value_high
  let line[n] = op1.gate
  destroy op1
  let n = n + 1
end

* a current feed leaves a second solution with the gate line near vss and every cell fully on
let line_min = vecmin(line)
if line_min < 0.15
  echo "error: dac gate line at $&line_min V, a collapsed operating point"
end

let full_scale = (average[255] - average[0])*1e6
let lsb = (average[255] - average[0])/255
let lsb_ua = lsb*1e6
let zero_ua = average[0]*1e6
let step = (average[1,255] - average[0,254])/lsb
let min_step = vecmin(step)
let max_step = vecmax(step)
let inl = (average - average[0])/lsb - vector(256)
let inl_max = vecmax(abs(inl))

* the same at the highest tail level, in its own lsb
let full_scale_high = (average_high[255] - average_high[0])*1e6
let lsb_high = (average_high[255] - average_high[0])/255
let step_high = (average_high[1,255] - average_high[0,254])/lsb_high
let min_step_high = vecmin(step_high)
let max_step_high = vecmax(step_high)

echo "dac_feed_ua = $&feed_ua"
echo "dac_gate_line_min_v = $&line_min"
echo "dac_tail_v = $&tail_v"
echo "dac_full_scale_ua = $&full_scale"
echo "dac_lsb_ua = $&lsb_ua"
echo "dac_zero_code_ua = $&zero_ua"
echo "dac_min_step_lsb = $&min_step"
echo "dac_max_step_lsb = $&max_step"
echo "dac_inl_lsb = $&inl_max"
echo "dac_high_tail_v = $&tail_high_v"
echo "dac_high_full_scale_ua = $&full_scale_high"
echo "dac_high_min_step_lsb = $&min_step_high"
echo "dac_high_max_step_lsb = $&max_step_high"
let n = 0
while n < 256
  let current = average[n]*1e6
  echo "dac_code_{$&n}_ua = $&current"
  let n = n + 1
end
.endc
.end
