* zapthermo_mux: ground, Vn1 or Vp3 onto the comparator input

.subckt zapthermo_mux vdd vss vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin

* gate drivers
xgnd_drive sel_gnd vss vss vdd vdd gnd_gate sky130_fd_sc_hd__buf_1
xvn1_drive sel_vn1 vss vss vdd vdd vn1_gate sky130_fd_sc_hd__buf_1
xvp3_drive sel_vp3 vss vss vdd vdd vp3_gate sky130_fd_sc_hd__buf_1

* switches
* Minimum-size standard-Vt devices keep the charge kicked into the sensor nodes and the off-state leakage
* small. The comparator gate is the only load, so a few tens of kilohms on-resistance settle in nanoseconds.
xgnd vin gnd_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn1 vin vn1_gate vn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp3 vin vp3_gate vp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends zapthermo_mux
