raiband_bias start-up after a 10 us and a 100 ns supply ramp

* the tank and divider as their DC loads: 15 us of the oscillating macro would take hours
.subckt bias_load VDD VSS PBIAS NBIAS VOFF VVAR VBUF CT
xtail tail_drain PBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=64
vtail tail_drain CT 0
xpair_p CT CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=16
xpair_n CT CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=16
xdivider NBIAS VDD VSS divider_tail m=50
xvar_p VVAR var_p VSS sky130_fd_pr__res_high_po W=1 L=14
xvar_n VVAR var_n VSS sky130_fd_pr__res_high_po W=1 L=14
xcvar_p var_p VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xcvar_n var_n VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xbuf_p VBUF buf_p VSS sky130_fd_pr__res_high_po W=1 L=28
xbuf_n VBUF buf_n VSS sky130_fd_pr__res_high_po W=1 L=28
xcbuf_p buf_p VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xcbuf_n buf_n VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
xpull_on1 bank1 VSS VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_on2 bank2 VSS VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_off3 bank3 VDD VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xpull_off4 bank4 VDD VOFF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xcbank1 bank1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank2 bank2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank3 bank3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcbank4 bank4 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends

.subckt divider_tail gate VDD VSS
xtail drain gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
xload VDD drain VSS sky130_fd_pr__res_high_po W=1 L=14
.ends

* slow ramp
vslow slow_source 0 pwl(0 0 10u {vdd})
rslow slow_source vdd_slow 1
xdone_slow 0 0 0 vdd_slow vdd_slow done_slow sky130_fd_sc_hd__buf_2
xbias_slow vdd_slow 0 pbias_slow nbias_slow voff_slow vvar_slow vbuf_slow ct_slow done_slow raiband_bias
xload_slow vdd_slow 0 pbias_slow nbias_slow voff_slow vvar_slow vbuf_slow ct_slow bias_load

* fast ramp
vfast fast_source 0 pwl(0 0 100n {vdd})
rfast fast_source vdd_fast 1
xdone_fast 0 0 0 vdd_fast vdd_fast done_fast sky130_fd_sc_hd__buf_2
xbias_fast vdd_fast 0 pbias_fast nbias_fast voff_fast vvar_fast vbuf_fast ct_fast done_fast raiband_bias
xload_fast vdd_fast 0 pbias_fast nbias_fast voff_fast vvar_fast vbuf_fast ct_fast bias_load

.control
set num_threads=1
save i(v.xload_slow.vtail) i(v.xload_fast.vtail) xbias_slow.startup
tran 2n 15u

let tail_slow = -1
let tail_fast = -1
let injector = -1e9
meas tran tail_slow avg i(v.xload_slow.vtail) from=13u to=15u
meas tran tail_fast avg i(v.xload_fast.vtail) from=13u to=15u
meas tran injector avg v(xbias_slow.startup) from=13u to=15u

if tail_slow lt -0.5 | tail_fast lt -0.5 | injector lt -1e8
  echo error: a measure failed
  quit 1
end

* a dead core after either ramp counts as no current, which a ratio of two near-zero tails would hide
let current_pct = 0
if tail_slow gt 1e-4 & tail_fast gt 1e-4
  let current_pct = 100 * tail_slow / tail_fast
end
let tail_ma = 1000 * tail_fast
* the injectors' gate, which must sit near ground once the core runs
let injector_mv = 1000 * injector
echo "current_pct = $&current_pct"
echo "tail_ma = $&tail_ma"
echo "injector_mv = $&injector_mv"
rusage time
quit 0
.endc

.end
