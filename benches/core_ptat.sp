* zapthermo core: Vp3 against absolute temperature, from operating points at -20 C and 85 C
.include ../circuit/zapthermo_ramp.spice
.include ../circuit/zapthermo_mux.spice
.include ../circuit/zapthermo_comparator.spice

vsupply vdd 0 {vdd}
vprobe ibias ibias_load 0

* core with its next stages, ramp held in reset and mux on ground
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
xramp vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias_load ramp vin cmp 0 zapthermo_comparator

rfast fast vdd 1k
rfine fine 0 1k
rreset reset vdd 1k
rsel_gnd sel_gnd vdd 1k
rsel_vn1 sel_vn1 0 1k
rsel_vp3 sel_vp3 0 1k

.option reltol=1e-6 vntol=1e-9

.control
dc temp -20 85 105
let cold_current_ua = i(vprobe)[0] * 1e6
let hot_current_ua = i(vprobe)[1] * 1e6
let vp3_cold_mv = v(vp3)[0] * 1000
let vp3_hot_mv = v(vp3)[1] * 1000
print cold_current_ua hot_current_ua vp3_cold_mv vp3_hot_mv

* A DC solution of the self-biased core may be its zero-current state.
if (cold_current_ua lt 0.3) | (hot_current_ua lt 0.3)
  echo "reference not in its working state, no figure is printed"
  quit 1
end

* Vp3 proportional to absolute temperature gives equal Vp3/T at both ends.
let ptat_error_pct = abs(vp3_hot_mv / vp3_cold_mv * 253.15 / 358.15 - 1) * 100
print ptat_error_pct
.endc

.end
