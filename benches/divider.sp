* Raiband divider: ratio, current and LO swing at one input frequency

.param fin=2.442e9
.param tank_peak=0.4
.param fdiv_period={16/fin}
.param tsettle={3*fdiv_period}
.param tstop={tsettle + 11*fdiv_period}
.csparam fin={fin}
.csparam half_supply={vdd/2}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* tank drive, 300 ohm per side
vtank_p tank_p 0 sin(0.8 {tank_peak} {fin} 0 0 0)
vtank_n tank_n 0 sin(0.8 {tank_peak} {fin} 0 0 180)
rtank_p tank_p tp 300
rtank_n tank_n tn 300

* bias block stand-in, 50 ua into its reference nfet
ibias 0 nbias 50u
xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vbuffer buffer_source 0 1.1
rbuffer buffer_source vbuf 10k

xdivider vdd 0 tp tn nbias vbuf lop lon fdiv raiband_divider

* mixer and logic loads
* the logic cell has its own supply so that supply_ma is the divider alone
clo_p lop 0 100f
clo_n lon 0 100f
vlogic logic 0 {vdd}
xlogic fdiv 0 0 logic logic logic_out sky130_fd_sc_hd__buf_2

.tran 5p {tstop} {tsettle} 5p

.control
set num_threads=1
save v(lop) v(lon) v(fdiv) i(vsupply)
run

let t_first = -1
let t_last = -1
meas tran t_first when v(fdiv)=$&half_supply rise=1
meas tran t_last when v(fdiv)=$&half_supply rise=11

let period = 0
let supply_ma = 0
let lo_swing = 0
let fdiv_high = 0
let fdiv_low = 0
if t_first gt 0 & t_last gt t_first
  let period = (t_last - t_first) / 10
  meas tran supply_avg avg i(vsupply) from=$&t_first to=$&t_last
  let supply_ma = -1000 * supply_avg
  let lo = v(lop) - v(lon)
  meas tran lo_max max lo from=$&t_first to=$&t_last
  meas tran lo_min min lo from=$&t_first to=$&t_last
  let lo_swing = (lo_max - lo_min) / 2
  let high_start = t_first + 0.15 * period
  let high_stop = t_first + 0.35 * period
  let low_start = t_first + 0.65 * period
  let low_stop = t_first + 0.85 * period
  meas tran fdiv_high avg v(fdiv) from=$&high_start to=$&high_stop
  meas tran fdiv_low avg v(fdiv) from=$&low_start to=$&low_stop
end

* the fdiv vector is made last because it hides the node in v(fdiv)
let fdiv = 0
let ratio = 0
if period gt 0
  let fdiv = 1 / period
  let ratio = fin / fdiv
end

print fin
print fdiv
print ratio
print supply_ma
print lo_swing
print fdiv_high
print fdiv_low
.endc

.end
