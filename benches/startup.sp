* zapthermo core start-up: reference current 20 us after a 10 us supply ramp
.include ../circuit/zapthermo_ramp.spice
.include ../circuit/zapthermo_mux.spice
.include ../circuit/zapthermo_comparator.spice

* supply ramp through the source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 10p

* core with its next stages, ramp held in reset and mux on ground
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
vprobe ibias ibias_load 0
xramp vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias_load ramp vin cmp 0 zapthermo_comparator

* control pins tied off through their drivers' resistance
rfast fast vdd 1k
rfine fine 0 1k
rreset reset vdd 1k
rsel_gnd sel_gnd vdd 1k
rsel_vn1 sel_vn1 0 1k
rsel_vp3 sel_vp3 0 1k

.save i(vprobe) v(vdd)

.option klu

.control
tran 20n 200u
meas tran current_30us find i(vprobe) at=30u
meas tran current_final avg i(vprobe) from=150u to=200u
meas tran current_late avg i(vprobe) from=150u to=160u
let reference_current_ua = current_final * 1e6
let drift_pct = abs(current_late / current_final - 1) * 100
print reference_current_ua drift_pct

* The figure is printed only for a reference that is up and has stopped moving.
if (reference_current_ua > 0.3) & (drift_pct < 0.1)
  let settling_error_pct = abs(current_30us / current_final - 1) * 100
  print settling_error_pct
else
  echo "reference not in its working state at the end of the run"
end
.endc

.end
