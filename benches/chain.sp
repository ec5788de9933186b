Raiband chain: the divided output against the tank at the frequency extremes
.include ../spice/raiband_vco.spice
.param code=8 tune=0.9
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vtune tune 0 {tune}
rtune tune vtune 2k

* code drivers, the calibration logic's output cells
vcode0 in0 0 {vdd*bit0}
vcode1 in1 0 {vdd*bit1}
vcode2 in2 0 {vdd*bit2}
vcode3 in3 0 {vdd*bit3}
xdrive0 in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done held low: the filters carry no current, so the operating point is the same as after calibration
xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

* mixer input and the calibration logic's input cell
clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

* differential kick, released at the start of the run
.ic v(xdut.tp)=0.9 v(xdut.tn)=0.7

.control
set num_threads=1
save xdut.tp xdut.tn fdiv vsupply#branch
set codes = ( 0 15 8 )
set tunes = ( 1.5 0.3 0.9 )
let run = 0
repeat 3
  let run = run + 1
  alterparam code = $codes[$&run]
  alterparam tune = $tunes[$&run]
  reset
  tran 20p 160n 0 20p
  meas tran div1 when v(fdiv)=0.8 rise=1 td=120n
  meas tran div4 when v(fdiv)=0.8 rise=4 td=120n
  meas tran tank1 when v(xdut.tp)=v(xdut.tn) rise=1 td=120n
  meas tran tank33 when v(xdut.tp)=v(xdut.tn) rise=33 td=120n
  meas tran draw avg vsupply#branch from=$&div1 to=$&div4
  let swing = v(xdut.tp) - v(xdut.tn)
  meas tran peak max swing from=$&div1 to=$&div4
  * trapezoidal integration at a fixed step h reads atan(pi f h) / (pi h) for a true f
  let raw = 32 / (tank33 - tank1)
  let tank_mhz = tan(pi * raw * 20e-12) / (pi * 20e-12) / 1e6
  let ratio = raw * (div4 - div1) / 3
  let supply = -1000 * draw
  echo code $codes[$&run] at $tunes[$&run] V
  echo tank_mhz = $&tank_mhz
  echo ratio = $&ratio
  echo supply_ma = $&supply
  echo amplitude_v = $&peak
  destroy all
end
rusage time
.endc
.end
