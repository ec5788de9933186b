Raiband phase noise: an estimate from .noise at the operating point, with the carrier and each sensitivity from transients
.include ../spice/raiband_vco.spice
.param tune=0.9 quiet=0 tap_extra=0 voff_extra=0
.param kcontrol=0 kcurrent=0 kvoff=0

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vtune tune_source 0 dc {tune} ac 0
* the loop filter's noise belongs to the loop, so its resistance is kept and its noise is not
rtune tune_source vtune 2k noisy=0

* code 0, where the varactors take the largest share of the tank
xdrive0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xdrive1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xdrive2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xdrive3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* done low for the transients, so the filters follow at once, and high for .noise
vdone done_source 0 {vdd*quiet}
xdone done_source 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xdut vdd 0 vtune code0 code1 code2 code3 lop lon fdiv done raiband_vco

clop lop 0 100f
clon lon 0 100f
xreceive fdiv 0 0 vdd vdd fdiv_logic sky130_fd_sc_hd__buf_2

* test currents: across the tank for its input-referred noise, into the centre tap and into VOFF
iinject xdut.tp xdut.tn dc 0 ac 1
itap 0 xdut.ct dc {tap_extra}
ivoff 0 xdut.voff dc {voff_extra}

* the varactors' control voltage, their gates' mean less their wells
bcontrol control 0 v=(v(xdut.xvaractor.gp)+v(xdut.xvaractor.gn))/2-v(vtune)
* the current that the tail and M13 deliver into the inductor's centre tap
htap tank_current 0 v.xdut.xinductor.vtap 1
* every low-frequency path in hertz, so that correlated sources add in amplitude
bfm fm 0 v={kcontrol}*v(control)+{kcurrent}*v(tank_current)+{kvoff}*v(xdut.voff)

.ic v(xdut.tp)=0.9 v(xdut.tn)=0.7

.control
set num_threads=1
save xdut.tp xdut.tn control tank_current xdut.voff

* carrier, then each path moved on its own: tuning, tank current, VOFF; 100 uA, 5% of the tank
* current, because at ss_hot the frequency barely follows the current and 20 uA read no change
let step = 20e-12
set tunes = ( 0.9 0.85 0.95 0.9 0.9 )
set taps = ( 0 0 0 100u 0 )
set voffs = ( 0 0 0 0 20u )
let freqs = vector(5)
let controls = vector(5)
let currents = vector(5)
let offs = vector(5)
let amplitude = 0
let run = 0
repeat 5
  let run = run + 1
  alterparam tune = $tunes[$&run]
  alterparam tap_extra = $taps[$&run]
  alterparam voff_extra = $voffs[$&run]
  reset
  tran $&step 160n 0 $&step
  meas tran edge1 when v(xdut.tp)=v(xdut.tn) rise=1 td=120n
  meas tran edge41 when v(xdut.tp)=v(xdut.tn) rise=41 td=120n
  meas tran mean_control avg v(control) from=$&edge1 to=$&edge41
  meas tran mean_current avg v(tank_current) from=$&edge1 to=$&edge41
  meas tran mean_voff avg v(xdut.voff) from=$&edge1 to=$&edge41
  let swing = v(xdut.tp) - v(xdut.tn)
  meas tran peak max swing from=$&edge1 to=$&edge41
  * trapezoidal integration at a fixed step h reads atan(pi f h) / (pi h) for a true f
  let raw = 40 / (edge41 - edge1)
  let freq = tan(pi * raw * step) / (pi * step)

  * kept as vectors in the const plot, because a list of strings holds six digits, 10 kHz at the
  * carrier, which is more than a test current moves it at some corners
  setplot const
  let index = run - 1
  let freqs[index] = tran1.freq
  let controls[index] = tran1.mean_control
  let currents[index] = tran1.mean_current
  let offs[index] = tran1.mean_voff
  if run eq 1
    let amplitude = tran1.peak
  end
  destroy all
end

let carrier = freqs[0]
let gain_control = (freqs[2] - freqs[1]) / (controls[2] - controls[1])
let gain_current = (freqs[3] - freqs[0]) / (currents[3] - currents[0])
let gain_voff = (freqs[4] - freqs[0]) / (offs[4] - offs[0])
echo carrier_hz = $&carrier
echo amplitude_v = $&amplitude
echo control_hz_per_v = $&gain_control
echo current_hz_per_a = $&gain_current
echo voff_hz_per_v = $&gain_voff

* the filters in, as after calibration
alterparam tune = 0.9
alterparam tap_extra = 0
alterparam voff_extra = 0
alterparam quiet = 1
alterparam kcontrol = $&gain_control
alterparam kcurrent = $&gain_current
alterparam kvoff = $&gain_voff
reset
op

* white noise at the carrier, referred to a current across the tank
noise v(xdut.tp, xdut.tn) iinject lin 1 $&carrier $&carrier
let tank = inoise_spectrum^2
echo tank_noise_a2 = $&tank
destroy all

* low-frequency noise at the offset, each path and their correlated sum
noise v(control) vtune lin 1 1e6 1e6
let control_noise = onoise_spectrum^2
echo control_noise_v2 = $&control_noise
destroy all
noise v(tank_current) vtune lin 1 1e6 1e6
let current_noise = onoise_spectrum^2
echo current_noise_a2 = $&current_noise
destroy all
noise v(xdut.voff) vtune lin 1 1e6 1e6
let voff_noise = onoise_spectrum^2
echo voff_noise_v2 = $&voff_noise
destroy all
noise v(fm) vtune lin 1 1e6 1e6
let fm_noise = onoise_spectrum^2
echo fm_noise_hz2 = $&fm_noise
rusage time
.endc
.end
