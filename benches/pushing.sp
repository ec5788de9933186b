Raiband pushing: tank frequency against the supply at code 8 and 0.9 V
.include ../spice/raiband_vco.spice
.param rail=1.8

vsupply supply 0 {rail}
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k

* code 8 from the calibration logic's output cells
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

.ic v(xdut.tp)=0.9 v(xdut.tn)=0.7

.control
save xdut.tp xdut.tn
* the whole supply range at every corner, each point from its own operating point
set supplies = ( 1.62 1.68 1.74 1.80 1.86 1.92 1.98 )
let point = 0
repeat 7
  let point = point + 1
  alterparam rail = $supplies[$&point]
  reset
  tran 5p 140n
  meas tran edge1 when v(xdut.tp)=v(xdut.tn) rise=1 td=120n
  meas tran edge41 when v(xdut.tp)=v(xdut.tn) rise=41 td=120n
  let freq = 40 / (edge41 - edge1) / 1e6
  echo supply_v = $supplies[$&point]
  echo freq_mhz = $&freq
  destroy all
end
rusage time
.endc
.end
