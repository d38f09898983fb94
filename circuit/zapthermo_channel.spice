* zapthermo_channel: the four leaf cells connected

.subckt zapthermo_channel vdd vss sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp pd
xcore vdd vss vn1 vp3 vbp vbpc ibias pd zapthermo_core
xramp vdd vss vbp vbpc ramp_fast ramp_fine ramp_reset ramp zapthermo_ramp
xmux vdd vss vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd vss ibias ramp vin cmp pd zapthermo_comparator
.ends zapthermo_channel
