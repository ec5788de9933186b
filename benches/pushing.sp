Raiband pushing: tank frequency against the supply at code 0 and 0.9 V
.include ../spice/raiband_vco.spice
.param rail=1.8

vsupply supply 0 {rail}
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k

* code 0 from the calibration logic's output cells: the varactors' largest share of the tank bounds every
* code that calibration can pick
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done held low: the filters carry no current, so the operating point is the same as after calibration
xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

.ic v(xdut.tp)=0.9 v(xdut.tn)=0.7

.control
set num_threads=1
save xdut.tp xdut.tn v.xdut.vm13#branch
* the whole supply range at every corner, each point from its own operating point
set supplies = ( 1.62 1.68 1.74 1.80 1.86 1.92 1.98 )
let point = 0
repeat 7
  let point = point + 1
  alterparam rail = $supplies[$&point]
  reset
  tran 20p 120n 0 20p
  meas tran edge1 when v(xdut.tp)=v(xdut.tn) rise=1 td=100n
  meas tran edge41 when v(xdut.tp)=v(xdut.tn) rise=41 td=100n
  meas tran compensating avg i(v.xdut.vm13) from=$&edge1 to=$&edge41
  let freq = 40 / (edge41 - edge1) / 1e6
  let m13 = 1000 * compensating
  echo supply_v = $supplies[$&point]
  echo freq_mhz = $&freq
  echo m13_ma = $&m13
  destroy all
end
rusage time
.endc
.end
