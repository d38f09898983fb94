* zapthermo ramp: slopes, pedestal, linearity and bias-line steps

* supply ramp through the source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 10p

* core bias, ramp, and the comparator as the ramp's load
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
xdut vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp
xcomparator vdd 0 ibias ramp vin cmp 0 zapthermo_comparator
xload cmp 0 0 vdd vdd load sky130_fd_sc_hd__inv_1
vinput vin_source 0 0.3
rinput vin_source vin 30k

* reset until 42 us, fast ramp, reset from 62 us with fine mode from 63 us, fine ramp from 64 us
vfast fast_source 0 pwl(0 {vdd} 63u {vdd} 63.002u 0)
vfine fine_source 0 pwl(0 0 63u 0 63.002u {vdd})
vreset reset_source 0 pwl(0 {vdd} 42u {vdd} 42.002u 0 62u 0 62.002u {vdd} 64u {vdd} 64.002u 0)
rfast fast_source fast 1k
rfine fine_source fine 1k
rreset reset_source reset 1k

.save v(ramp) v(vbp) v(vbpc)

.option klu

.control
tran 5n 130u

* fast mode
meas tran pedestal find v(ramp) at=42.05u
meas tran fast_start find v(ramp) at=44u
meas tran fast_end find v(ramp) at=54u
meas tran time_100mv when v(ramp)=0.1 rise=1 from=42u
meas tran time_400mv when v(ramp)=0.4 rise=1 from=42u
meas tran time_750mv when v(ramp)=0.75 rise=1 from=42u
let pedestal_mv = pedestal * 1000
let fast_counts = 0.7 / ((fast_end - fast_start) / 10e-6) * 20e6
let linearity_750mv_mv = 1000 * (0.75 - (0.1 + 0.3 * (time_750mv - time_100mv) / (time_400mv - time_100mv)))
print pedestal_mv fast_counts linearity_750mv_mv

* bias lines across the mode change
meas tran vbp_high max v(vbp) from=62.9u to=64u
meas tran vbp_low min v(vbp) from=62.9u to=64u
meas tran vbpc_high max v(vbpc) from=62.9u to=64u
meas tran vbpc_low min v(vbpc) from=62.9u to=64u
let vbp_step_mv = 1000 * (vbp_high - vbp_low)
let vbpc_step_mv = 1000 * (vbpc_high - vbpc_low)
print vbp_step_mv vbpc_step_mv

* fine mode
meas tran fine_start find v(ramp) at=70u
meas tran fine_end find v(ramp) at=120u
let fine_counts = 0.7 / ((fine_end - fine_start) / 50e-6) * 20e6
print fine_counts
.endc

.end
