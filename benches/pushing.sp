Raiband pushing: tank frequency against the supply at code 0 and 0.9 V
.include ../spice/raiband_vco.spice
.param rail=1.8

vsupply supply 0 {rail}
rsupply supply vdd 0.5
vtune tune 0 0.9
rtune tune vtune 2k

* code 0 from the calibration logic's output cells: the varactors' largest share of the tank, though not
* the largest pushing at every corner (at ff_hot the codes that calibration picks push more)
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

* starting state: the tank nodes and every node that holds charge behind a capacitor or a weak bias
.param start_tp=0.9 start_tn=0.7 start_tune=0.9 start_gp=0 start_gn=0 start_dp=0 start_dn=0 start_off=0
+ start_var=0 start_p0=0 start_p1=0 start_p2=0 start_p3=0 start_n0=0 start_n1=0 start_n2=0 start_n3=0
.ic v(xdut.tp)={start_tp} v(xdut.tn)={start_tn} v(vtune)={start_tune}
+ v(xdut.xvaractor.gp)={start_gp} v(xdut.xvaractor.gn)={start_gn}
+ v(xdut.xdivider.gate_p)={start_dp} v(xdut.xdivider.gate_n)={start_dn} v(xdut.voff)={start_off} v(xdut.vvar)={start_var}
+ v(xdut.xbank.sp0)={start_p0} v(xdut.xbank.sp1)={start_p1} v(xdut.xbank.sp2)={start_p2} v(xdut.xbank.sp3)={start_p3}
+ v(xdut.xbank.sn0)={start_n0} v(xdut.xbank.sn1)={start_n1} v(xdut.xbank.sn2)={start_n2} v(xdut.xbank.sn3)={start_n3}

.control
set num_threads=1
set nodes = ( xdut.tp xdut.tn vtune xdut.xvaractor.gp xdut.xvaractor.gn xdut.xdivider.gate_p xdut.xdivider.gate_n xdut.voff xdut.vvar xdut.xbank.sp0 xdut.xbank.sp1 xdut.xbank.sp2 xdut.xbank.sp3 xdut.xbank.sn0 xdut.xbank.sn1 xdut.xbank.sn2 xdut.xbank.sn3 )
set names = ( tp tn tune gp gn dp dn off var p0 p1 p2 p3 n0 n1 n2 n3 )
save $nodes xdut.xinductor.np xdut.xinductor.nn v.xdut.vm13#branch

* operating point at the middle supply, the settling run's start apart from the kick
op
let values = vector(17)
let node = 0
repeat 17
  let node = node + 1
  let index = node - 1
  set name = $nodes[$&node]
  let values[index] = v($name)
  let value = values[index]
  alterparam start_$names[$&node] = $&value
end
setplot const
let middle = op1.values
destroy all

* settling run from a 0.2 V differential kick
alterparam start_tp = 0.9
alterparam start_tn = 0.7
reset
tran 20p 80n 0 20p

* The state is read where the differential inductor current peaks: the voltage across the tank is then
* its loss alone, so the operating point under .ic gives the winding that same current. The two halves'
* voltages are summed because the tail's ripple moves their currents apart.
let winding = v(xdut.tp) - v(xdut.xinductor.np) + v(xdut.xinductor.nn) - v(xdut.tn)
meas tran snapshot when winding=0 fall=1 td=76n
let values = vector(17)
let node = 0
repeat 17
  let node = node + 1
  let index = node - 1
  set name = $nodes[$&node]
  meas tran value find v($name) at=$&snapshot
  let values[index] = value
end
setplot const
let settled = tran1.values
destroy all

* every supply point from the settled state, moved by the change of the operating point
set supplies = ( 1.62 1.68 1.74 1.80 1.86 1.92 1.98 )
let point = 0
repeat 7
  let point = point + 1
  alterparam rail = $supplies[$&point]
  reset
  op
  let node = 0
  repeat 17
    let node = node + 1
    let index = node - 1
    set name = $nodes[$&node]
    let value = settled[index] + v($name) - middle[index]
    alterparam start_$names[$&node] = $&value
  end
  destroy all
  reset
  tran 20p 58n 0 20p

  * eight spans of 32 cycles from 40 ns, averaged: one span reads the step between neighbouring
  * supplies about five times less steadily
  let early = 0
  let late = 0
  let span = 0
  repeat 8
    let span = span + 1
    let last = span + 32
    meas tran edge when v(xdut.tp)=v(xdut.tn) rise=$&span td=40n
    let early = early + edge
    meas tran edge when v(xdut.tp)=v(xdut.tn) rise=$&last td=40n
    let late = late + edge
  end
  meas tran edge1 when v(xdut.tp)=v(xdut.tn) rise=1 td=40n
  meas tran edge40 when v(xdut.tp)=v(xdut.tn) rise=40 td=40n
  meas tran compensating avg i(v.xdut.vm13) from=$&edge1 to=$&edge40
  let freq_mhz = 8 * 32 / (late - early) / 1e6
  let m13_ma = 1000 * compensating
  echo supply_v = $supplies[$&point]
  print freq_mhz
  print m13_ma
  destroy all
end
rusage time
.endc
.end
