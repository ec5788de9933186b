Raiband varactor: largest over smallest capacitance per side across the tuning window at 2.442 GHz
.param tune=0.3

* tank nodes held at the tank's common mode, driven in antiphase
vtp tp 0 dc 0.65 ac 0.5
vtn tn 0 dc 0.65 ac -0.5
vvar vvar_source 0 1.25
rvar vvar_source vvar 100
vtune vtune 0 {tune}

xdut tp tn vtune vvar 0 raiband_varactor

.control
set num_threads=1
let caps = vector(13)
let point = 0
repeat 13
  let tune_now = 0.3 + 0.1 * point
  alterparam tune = $&tune_now
  reset
  ac lin 1 2.442e9 2.442e9
  let cap_now = 2 * imag(-i(vtp)) / (2 * pi * 2.442e9) * 1e15
  * kept in the const plot, because each ac plot is destroyed before the next point
  setplot const
  let caps[point] = ac1.cap_now
  let point = point + 1
  destroy ac1
end

let cmax_ff = vecmax(caps)
let cmin_ff = vecmin(caps)
let ratio = cmax_ff / cmin_ff
echo cmax_ff = $&cmax_ff
echo cmin_ff = $&cmin_ff
echo ratio = $&ratio
.endc
.end
