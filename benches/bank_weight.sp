Raiband bank: binary weight of each bit against the mean unit at 2.442 GHz
.param code=0
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

vsupply vdd 0 {vdd}
vtp tp 0 dc 0.65 ac 0.5
vtn tn 0 dc 0.65 ac -0.5
voff voff_source 0 1.25
roff voff_source voff 2k
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}

xdut tp tn code0 code1 code2 code3 voff vdd 0 raiband_bank

.control
set num_threads=1
let cap = vector(16)
foreach code 0 1 2 4 8 15
  alterparam code = $code
  reset
  ac lin 1 2.442e9 2.442e9
  let admittance = -i(vtp)
  let cap[$code] = 2 * imag(admittance) / (2 * pi * 2.442e9) * 1e15
  destroy all
end

* mean unit and worst bit
let unit = (cap[15] - cap[0]) / 15
let error = 0
foreach bit 0 1 2 3
  let weight = 2 ^ $bit
  let deviation = abs((cap[weight] - cap[0]) / (weight * unit) - 1) * 100
  if deviation > error
    let error = deviation
  end
end
echo unit_ff = $&unit
echo weight_error_pct = $&error
.endc
.end
