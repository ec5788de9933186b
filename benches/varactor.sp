Raiband varactor: small-signal capacitance and Q per side against VTUNE at 2.442 GHz
.param tune=0.9

* tank nodes held at the tank's common mode, driven in antiphase
vtp tp 0 dc 0.65 ac 0.5
vtn tn 0 dc 0.65 ac -0.5
vvar vvar_source 0 1.25
rvar vvar_source vvar 100
vtune vtune 0 {tune}

xdut tp tn vtune vvar 0 raiband_varactor

.control
let point = 0
repeat 13
  let tune_now = 0.3 + 0.1 * point
  alterparam tune = $&tune_now
  reset
  ac lin 1 2.442e9 2.442e9
  let admittance = -i(vtp)
  let cap = 2 * imag(admittance) / (2 * pi * 2.442e9) * 1e15
  let quality = imag(admittance) / real(admittance)
  echo tune_v = $&tune_now
  echo cap_ff = $&cap
  echo quality = $&quality
  let point = point + 1
  destroy all
end
.endc
.end
