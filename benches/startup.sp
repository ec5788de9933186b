Raiband start-up: tank amplitude after a 100 ns supply ramp from zero
.include ../spice/raiband_vco.spice

vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k

* code 8 from the calibration logic's output cells, which ramp with the supply
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done from the calibration logic's output cell, low while the logic is in reset
xdone 0 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

* thermal noise across the tank, so that a symmetric netlist starts as silicon does:
* 1.4 uA rms every 50 ps is 2e-22 A^2/Hz, the tank's input-referred noise from the noise bench
inoise xdut.tp xdut.tn dc 0 trrandom(2 50p 0 1.4u 0)

.control
set num_threads=1
save xdut.tp xdut.tn v.xdut.xinductor.vtap#branch v.xdut.vm13#branch
tran 20p 500n 0 20p
let swing = abs(v(xdut.tp) - v(xdut.tn))
* the tail's current is what the tank and M13 take from it
let tail = i(v.xdut.vm13) - i(v.xdut.xinductor.vtap)
let window = 0
repeat 250
  let from = window * 2e-9
  let till = from + 2e-9
  meas tran peak max swing from=$&from to=$&till
  meas tran tail_mean avg tail from=$&from to=$&till
  let till_ns = till * 1e9
  let tail_ma = 1000 * tail_mean
  echo window_ns = $&till_ns
  echo peak_v = $&peak
  echo tail_ma = $&tail_ma
  let window = window + 1
end
rusage time
.endc
.end
