Raiband whole circuit: calibration from reset with the logic in d_cosim
.include ../spice/raiband_vco.spice

* 100 ns supply ramp, reset released at its end
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
rreset reset_source reset_pin 50

* tuning held at 0.9 V by the loop filter, stepped to the window's ends once calibration is over
vtune tune 0 pwl(0 0.9 3u 0.9 3.002u 0.3 3.1u 0.3 3.102u 1.5)
rtune tune vtune 2k

* 32 MHz reference with 200 ps edges through 50 ohm
vreference reference_source 0 pulse(0 {vdd} 10n 200p 200p 15.425n 31.25n)
rreference reference_source reference_pin 50

* the logic's input cells
xreceive_reference reference_pin 0 0 vdd vdd reference_cell sky130_fd_sc_hd__buf_2
xreceive_reset reset_pin 0 0 vdd vdd reset_cell sky130_fd_sc_hd__buf_2
xreceive_fdiv fdiv 0 0 vdd vdd fdiv_cell sky130_fd_sc_hd__buf_2

* calibration logic, verilated, between bridges with short set delays
abridge_in [reference_cell reset_cell fdiv_cell] [reference_d reset_d fdiv_d] bridge_in
.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
acal [reference_d reset_d fdiv_d] [code3_d code2_d code1_d code0_d done_d] calibration
.model calibration d_cosim(simulation="$ROOT/build/cosim/raiband_cal.so" delay=1p)
abridge_out [code3_d code2_d code1_d code0_d done_d] [code3_logic code2_logic code1_logic code0_logic done_logic] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 t_rise=50p t_fall=50p)

* the logic's output cells
xdrive0 code0_logic 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 code1_logic 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 code2_logic 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 code3_logic 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done brings the filters in. The bench takes it low again before the tuning steps, because after a
* 0.6 V step the filtered varactor bias needs tens of microseconds to settle.
vhold hold 0 pwl(0 {vdd} 2.97u {vdd} 2.972u 0)
xdone done_logic hold 0 0 vdd vdd done sky130_fd_sc_hd__and2_1

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

clop lop 0 100f
clon lon 0 100f

* 1 ns kicks across the tank every 50 ns from the end of the ramp start the symmetric netlist at any
* corner: the start-up bench starts it from noise instead, whose 50 ps steps would slow this long run
ikick xdut.tp xdut.tn dc 0 pwl(0 0 100n 0 100.05n 2u 101n 2u 101.05n 0 150n 0 150.05n 2u 151n 2u 151.05n 0
+ 200n 0 200.05n 2u 201n 2u 201.05n 0 250n 0 250.05n 2u 251n 2u 251.05n 0 300n 0 300.05n 2u 301n 2u 301.05n 0)

.control
set num_threads=1
save xdut.tp xdut.tn done code0 code1 code2 code3 xdut.vvar xdut.xbias.vvar_raw xdut.pbias
save xdut.xbias.pbias_source xdut.xbias.m13_quiet xdut.xbias.m13_gate xdut.voff xdut.xbias.voff_source
tran 20p 3.2u 0 20p
meas tran done_at when v(done)=0.9 rise=1
let settle = done_at * 1e6
echo settle_us = $&settle
meas tran bit0 find v(code0) at=2.96u
meas tran bit1 find v(code1) at=2.96u
meas tran bit2 find v(code2) at=2.96u
meas tran bit3 find v(code3) at=2.96u
let picked = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9) + 8 * (bit3 gt 0.9)
echo code = $&picked

* calibration trace for the datasheet, one sample a reference cycle
let sample = 0
while sample < 96
  let at = 15.625n + sample * 31.25n
  meas tran trace_bit0 find v(code0) at=$&at
  meas tran trace_bit1 find v(code1) at=$&at
  meas tran trace_bit2 find v(code2) at=$&at
  meas tran trace_bit3 find v(code3) at=$&at
  meas tran trace_done find v(done) at=$&at
  let trace_code = (trace_bit0 gt 0.9) + 2 * (trace_bit1 gt 0.9) + 4 * (trace_bit2 gt 0.9) + 8 * (trace_bit3 gt 0.9)
  let trace_flag = trace_done gt 0.9
  let trace_us = at * 1e6
  echo trace $&trace_us $&trace_code $&trace_flag
  let sample = sample + 1
end

* each filter resistor carries no current, so the filters come in with no step
let drop_vvar = v(xdut.xbias.vvar_raw) - v(xdut.vvar)
let drop_pbias = v(xdut.xbias.pbias_source) - v(xdut.pbias)
let drop_m13 = v(xdut.xbias.m13_gate) - v(xdut.xbias.m13_quiet)
let drop_voff = v(xdut.xbias.voff_source) - v(xdut.voff)
* averaged over the last 10 ns before done, because the gates' RF current ripples across the bypass
let settled = done_at - 10n
meas tran across_vvar avg drop_vvar from=$&settled to=$&done_at
meas tran across_pbias avg drop_pbias from=$&settled to=$&done_at
meas tran across_m13 avg drop_m13 from=$&settled to=$&done_at
meas tran across_voff avg drop_voff from=$&settled to=$&done_at
let filter_vvar_mv = 1000 * abs(across_vvar)
let filter_pbias_mv = 1000 * abs(across_pbias)
let filter_m13_mv = 1000 * abs(across_m13)
let filter_voff_mv = 1000 * abs(across_voff)
echo filter_vvar_mv = $&filter_vvar_mv
echo filter_pbias_mv = $&filter_pbias_mv
echo filter_m13_mv = $&filter_m13_mv
echo filter_voff_mv = $&filter_voff_mv

* the calibrated frequency just before done and 300 ns after it
let before = done_at - 20n
let after = done_at + 300n
meas tran before1 when v(xdut.tp)=v(xdut.tn) rise=1 td=$&before
meas tran before41 when v(xdut.tp)=v(xdut.tn) rise=41 td=$&before
meas tran after1 when v(xdut.tp)=v(xdut.tn) rise=1 td=$&after
meas tran after41 when v(xdut.tp)=v(xdut.tn) rise=41 td=$&after
meas tran low1 when v(xdut.tp)=v(xdut.tn) rise=1 td=3.06u
meas tran low41 when v(xdut.tp)=v(xdut.tn) rise=41 td=3.06u
meas tran high1 when v(xdut.tp)=v(xdut.tn) rise=1 td=3.16u
meas tran high41 when v(xdut.tp)=v(xdut.tn) rise=41 td=3.16u
let before_mhz = 40 / (before41 - before1) / 1e6
let after_mhz = 40 / (after41 - after1) / 1e6
let low = 40 / (low41 - low1) / 1e6
let high = 40 / (high41 - high1) / 1e6
echo before_mhz = $&before_mhz
echo after_mhz = $&after_mhz
echo low_mhz = $&low
echo high_mhz = $&high
rusage time
.endc
.end
