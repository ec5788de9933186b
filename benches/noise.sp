Raiband phase noise: an estimate from .noise at the operating point, with the carrier from a transient
.include ../spice/raiband_vco.spice
.param tune=0.9

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vtune tune_source 0 dc {tune} ac 0
* the loop filter's noise belongs to the loop, so its resistance is kept and its noise is not
rtune tune_source vtune 2k noisy=0

* code 8 from the calibration logic's output cells
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

* test current across the tank, for its input-referred noise
iinject xdut.tp xdut.tn dc 0 ac 1
* the varactors' control voltage, their gates' mean less their wells
bcontrol control 0 v=(v(xdut.xvaractor.gp)+v(xdut.xvaractor.gn))/2-v(vtune)

.ic v(xdut.tp)=0.9 v(xdut.tn)=0.7

.control
save xdut.tp xdut.tn
set tunes = ( 0.85 0.95 0.9 )
let run = 0
let carrier_at_tune = 0
repeat 3
  let run = run + 1
  alterparam tune = $tunes[$&run]
  reset
  tran 5p 140n
  meas tran edge1 when v(xdut.tp)=v(xdut.tn) rise=1 td=120n
  meas tran edge41 when v(xdut.tp)=v(xdut.tn) rise=41 td=120n
  let swing = v(xdut.tp) - v(xdut.tn)
  meas tran peak max swing from=120n to=140n
  let carrier = 40 / (edge41 - edge1)
  echo tune_v = $tunes[$&run]
  echo carrier_hz = $&carrier
  let carrier_at_tune = carrier
  echo amplitude_v = $&peak
  destroy all
end

* white noise at the carrier, referred to a current across the tank
op
noise v(xdut.tp, xdut.tn) iinject lin 1 $&carrier_at_tune $&carrier_at_tune
let tank = inoise_spectrum^2
echo tank_noise_a2 = $&tank

* low-frequency noise on the varactors' control voltage at the offset
noise v(control) vtune lin 1 1e6 1e6
let varactor = onoise_spectrum^2
echo control_noise_v2 = $&varactor
rusage time
.endc
.end
