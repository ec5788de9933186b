Raiband bias: VVAR against the supply, with the filters bypassed

vsupply vdd 0 {vdd}
* centre tap held at the tank's common mode
vct ct 0 0.65
vdone done 0 0

xdut vdd 0 pbias nbias voff vvar vbuf ct done raiband_bias

.control
set num_threads=1
save vvar
dc vsupply 1.62 1.98 0.18

let low = vvar[0]
let high = vvar[2]
let vvar_mv_per_v = abs(high - low) / 0.36 * 1000
let vvar_v = vvar[1]
echo "vvar_v = $&vvar_v"
echo "vvar_mv_per_v = $&vvar_mv_per_v"
quit 0
.endc

.end
