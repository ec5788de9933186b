Raiband fast pushing: the frequency's answer to a 50 mV supply step with the bias filters in
.include ../spice/raiband_vco.spice
* the step moves toward 1.8 V, so it stays inside the supply range: up at 1.62 V, down at 1.8 and 1.98 V
.param step_v={vdd < 1.7 ? 0.05 : -0.05}
.param stepped=0 quiet=1 done_at_start=0

vsupply supply 0 dc {vdd} ac 1 pwl(0 {vdd} 150n {vdd} 160n {vdd + stepped * step_v})
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k

* code 0, where the varactors' share of the tank is largest
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done rises once the tank has settled; its cell runs from the stepped supply, as the logic's would
vdone done_source 0 pwl(0 {done_at_start * vdd} 50n {done_at_start * vdd} 50.2n {quiet * vdd})
xdone done_source 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

* started near the oscillation's common mode, with about its peak current in the inductor
.ic v(xdut.tp)=0.648 v(xdut.tn)=0.552

.control
set num_threads=1

* small-signal paths from the supply with done high, at the operating point
alterparam done_at_start = 1
reset
ac dec 1 1k 10meg
let tap_ua = 1e6 * mag(i(v.xdut.xinductor.vtap))
let m13_ua = 1e6 * mag(i(v.xdut.vm13))
let vvar_mv = 1e3 * mag(v(xdut.vvar))
let voff_mv = 1e3 * mag(v(xdut.voff))
let point = 0
while point < length(frequency)
  let hz = real(frequency[point])
  let tap = tap_ua[point]
  let m13 = m13_ua[point]
  let vvar = vvar_mv[point]
  let voff = voff_mv[point]
  echo ac_hz = $&hz
  echo ac_tank_ua_per_v = $&tap
  echo ac_m13_ua_per_v = $&m13
  echo ac_vvar_mv_per_v = $&vvar
  echo ac_voff_mv_per_v = $&voff
  let point = point + 1
end
destroy all

* the step and the same run without it, with done high and then with done low
save vdd xdut.tp xdut.tn xdut.vvar xdut.voff v.xdut.xinductor.vtap#branch v.xdut.vm13#branch
alterparam done_at_start = 0
set quiets = ( 1 1 0 0 )
set steps = ( 0 1 0 1 )
let run = 0
repeat 4
  let run = run + 1
  alterparam quiet = $quiets[$&run]
  alterparam stepped = $steps[$&run]
  reset
  tran 20p 340n 0 20p
  meas tran before_first when v(xdut.tp)=v(xdut.tn) rise=1 td=62n
  meas tran before_last when v(xdut.tp)=v(xdut.tn) rise=201 td=62n
  meas tran after_first when v(xdut.tp)=v(xdut.tn) rise=1 td=260n
  meas tran after_last when v(xdut.tp)=v(xdut.tn) rise=201 td=260n
  meas tran vdd_before avg v(vdd) from=$&before_first to=$&before_last
  meas tran vdd_after avg v(vdd) from=$&after_first to=$&after_last
  meas tran vvar_before avg v(xdut.vvar) from=$&before_first to=$&before_last
  meas tran vvar_after avg v(xdut.vvar) from=$&after_first to=$&after_last
  meas tran voff_before avg v(xdut.voff) from=$&before_first to=$&before_last
  meas tran voff_after avg v(xdut.voff) from=$&after_first to=$&after_last
  meas tran tap_before avg i(v.xdut.xinductor.vtap) from=$&before_first to=$&before_last
  meas tran tap_after avg i(v.xdut.xinductor.vtap) from=$&after_first to=$&after_last
  meas tran m13_before avg i(v.xdut.vm13) from=$&before_first to=$&before_last
  meas tran m13_after avg i(v.xdut.vm13) from=$&after_first to=$&after_last
  * the post script reads the measures above, which keep seven digits
  echo quiet = $quiets[$&run]
  echo stepped = $steps[$&run]
  destroy all
end
rusage time
.endc
.end
