* zapthermo supply current of each analog block in fine mode, ramp held in reset and then running

* supply ramp through the source impedance, one 0 V probe per block
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 10p
vprobe_core vdd vdd_core 0
vprobe_ramp vdd vdd_ramp 0
vprobe_mux vdd vdd_mux 0
vprobe_comparator vdd vdd_comparator 0
vdrive drive_supply 0 pwl(0 0 10u {vdd})
rdrive drive_supply vdrive 0.5

* blocks as in the channel, with a kit cell input on cmp
xcore vdd_core 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
xramp vdd_ramp 0 vbp vbpc ramp_fast ramp_fine ramp_reset ramp zapthermo_ramp
xmux vdd_mux 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd_comparator 0 ibias ramp vin cmp 0 zapthermo_comparator
xcmp_load cmp 0 0 vdrive vdrive cmp_load sky130_fd_sc_hd__buf_1

* fine mode with vn1 selected; the ramp reset is released at 40 us
vfine fine_src 0 pwl(0 0 10u {vdd})
vreset reset_src 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
rfine fine_src fine_pad 1k
rreset reset_src reset_pad 1k
rfast fast_pad 0 1k
rsel_gnd sel_gnd_pad 0 1k
rsel_vn1 fine_src sel_vn1_pad 1k
rsel_vp3 sel_vp3_pad 0 1k
xfine fine_pad 0 0 vdrive vdrive ramp_fine sky130_fd_sc_hd__buf_1
xfast fast_pad 0 0 vdrive vdrive ramp_fast sky130_fd_sc_hd__buf_1
xreset reset_pad 0 0 vdrive vdrive ramp_reset sky130_fd_sc_hd__buf_1
xsel_gnd sel_gnd_pad 0 0 vdrive vdrive sel_gnd sky130_fd_sc_hd__buf_1
xsel_vn1 sel_vn1_pad 0 0 vdrive vdrive sel_vn1 sky130_fd_sc_hd__buf_1
xsel_vp3 sel_vp3_pad 0 0 vdrive vdrive sel_vp3 sky130_fd_sc_hd__buf_1

.save i(vprobe_core) i(vprobe_ramp) i(vprobe_mux) i(vprobe_comparator) v(ramp) v(vin) v(cmp) v(vn1)

.option klu

.control
tran 20n 60u

* The ramp must still be below vin and cmp low at the end of the window.
meas tran ramp_end find v(ramp) at=59u
meas tran vin_end find v(vin) at=59u
meas tran cmp_end find v(cmp) at=59u
meas tran vn1_level find v(vn1) at=38u
if (vn1_level lt 0.3) | (ramp_end gt vin_end) | (cmp_end gt 0.9)
  echo "reference not up or the comparator tripped in the window, no figure is printed"
  quit 1
end

* 30 us to 40 us with the ramp in reset, 45 us to 59 us with it running
meas tran core_reset avg i(vprobe_core) from=30u to=40u
meas tran ramp_reset_avg avg i(vprobe_ramp) from=30u to=40u
meas tran mux_reset avg i(vprobe_mux) from=30u to=40u
meas tran comparator_reset avg i(vprobe_comparator) from=30u to=40u
meas tran core_running avg i(vprobe_core) from=45u to=59u
meas tran ramp_running avg i(vprobe_ramp) from=45u to=59u
meas tran mux_running avg i(vprobe_mux) from=45u to=59u
meas tran comparator_running avg i(vprobe_comparator) from=45u to=59u
let core_reset_ua = core_reset * 1e6
let ramp_reset_ua = ramp_reset_avg * 1e6
let mux_reset_ua = mux_reset * 1e6
let comparator_reset_ua = comparator_reset * 1e6
let core_running_ua = core_running * 1e6
let ramp_running_ua = ramp_running * 1e6
let mux_running_ua = mux_running * 1e6
let comparator_running_ua = comparator_running * 1e6
print core_reset_ua ramp_reset_ua mux_reset_ua comparator_reset_ua
print core_running_ua ramp_running_ua mux_running_ua comparator_running_ua
.endc

.end
