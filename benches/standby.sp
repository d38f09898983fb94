* zapthermo core standby: supply current of the core and of its loads with pd high
.include ../circuit/zapthermo_ramp.spice
.include ../circuit/zapthermo_mux.spice
.include ../circuit/zapthermo_comparator.spice

* The core has a supply of its own, so i(vsupply) is the core alone. The
* ramp, mux and comparator share a second one.
vsupply vdd 0 {vdd}
vloads vdd_loads 0 {vdd}
vpd pd 0 {vdd}

* core and its next stages, ramp held in reset and mux on ground, as the
* sequencer leaves them in power-down
xcore vdd 0 vn1 vp3 vbp vbpc ibias pd zapthermo_core
xramp vdd_loads 0 vbp vbpc fast fine reset ramp zapthermo_ramp
xmux vdd_loads 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd_loads 0 ibias ramp vin cmp pd zapthermo_comparator

* control pins tied off through their drivers' resistance
rfast fast 0 1k
rfine fine 0 1k
rreset reset vdd_loads 1k
rsel_gnd sel_gnd vdd_loads 1k
rsel_vn1 sel_vn1 0 1k
rsel_vp3 sel_vp3 0 1k

.control
op
let core_ua = -i(vsupply) * 1e6
let loads_ua = -i(vloads) * 1e6
* levels that show the power-down state: vbp at vdd, kick and cmp low
let vbp_below_vdd = v(vdd) - v(vbp)
let kick_level = v(xcore.kick)
let cmp_level = v(cmp)
print vbp_below_vdd kick_level cmp_level
print core_ua loads_ua
.endc

.end
