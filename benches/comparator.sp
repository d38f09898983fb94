* zapthermo comparator: trip offset at 0 V, 0.3 V and 0.5 V input, pair margin at ground

* supply ramp through the source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 10p

* core as the bias source, comparator on its own supply probe
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
vprobe ibias ibias_load 0
vprobe_supply vdd vdd_comparator 0
xdut vdd_comparator 0 ibias_load ramp vin cmp 0 zapthermo_comparator
xload cmp 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* ramp at 5 mV/us, close to the fine-mode slope, through the ramp capacitor's source impedance
* Phase one reads the ground input from 45 us, phase two the 0.5 V input from 72 us and phase three
* the 0.3 V input from 102 us.
vramp ramp_source 0 pwl(0 0 45u 0 65u 0.1 66u 0.1 67u 0 68u 0.44 72u 0.44 96u 0.56 97u 0 98u 0.24
+ 102u 0.24 126u 0.36)
rramp ramp_source ramp 1k

* input through a sensor-node impedance, stepped while the ramp is low
vinput vin_source 0 pwl(0 0 66u 0 66.1u 0.5 97u 0.5 97.1u 0.3)
rinput vin_source vin 30k

* pair unit replicas
* The extracted comparator renames its devices, so the pair's vdsat is read from one copy of a vin unit and
* one of a ramp unit, whose terminals follow the pair's nodes through ideal sources. They load nothing of the
* comparator. In mismatch samples each copy draws its own mismatch, not that of a pair unit.
etail_copy tail_copy 0 xdut.tail 0 1
efold_vin_copy fold_vin_copy 0 xdut.fold_vin 0 1
efold_ramp_copy fold_ramp_copy 0 xdut.fold_ramp 0 1
evin_copy vin_copy 0 vin 0 1
eramp_copy ramp_copy 0 ramp 0 1
xvin_copy fold_vin_copy vin_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58
+ ps=4.58
xramp_copy fold_ramp_copy ramp_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58
+ pd=4.58 ps=4.58

.save v(ramp) v(vin) v(cmp) i(vprobe) i(vprobe_supply) v(xdut.tail) v(xdut.fold_vin) v(xdut.fold_ramp)
+ @m.xvin_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xramp_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.option klu

.control
tran 10n 126u

* bias in its working state before any figure
meas tran bias_current avg i(vprobe) from=35u to=44u
meas tran comparator_current avg i(vprobe_supply) from=35u to=44u
let bias_current_ua = bias_current * 1e6
let comparator_current_ua = comparator_current * 1e6
print bias_current_ua comparator_current_ua
* The core's current spans 0.63 uA to 1.08 uA over the corners and mismatch
* samples, so the window only refuses a reference that has not started.
if (bias_current_ua lt 0.4) | (bias_current_ua gt 1.4)
  echo "bias current out of its working range, no figure is printed"
  quit 1
end

* pair margin at ground, both halves, while ramp and input sit at 0 V
meas tran tail_0v avg v(xdut.tail) from=40u to=44u
meas tran fold_vin_0v avg v(xdut.fold_vin) from=40u to=44u
meas tran fold_ramp_0v avg v(xdut.fold_ramp) from=40u to=44u
meas tran vdsat_vin_0v avg @m.xvin_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=40u to=44u
meas tran vdsat_ramp_0v avg @m.xramp_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=40u to=44u
let margin_vin = tail_0v - fold_vin_0v - abs(vdsat_vin_0v)
let margin_ramp = tail_0v - fold_ramp_0v - abs(vdsat_ramp_0v)
let pair_margin_0v_mv = 1000 * min(margin_vin, margin_ramp)
print pair_margin_0v_mv

* output low at each ramp release
meas tran cmp_release_0v find v(cmp) at=44.9u
meas tran cmp_release_500mv find v(cmp) at=71.9u
meas tran cmp_release_300mv find v(cmp) at=101.9u
let cmp_release_high = (cmp_release_0v gt 0.9) + (cmp_release_500mv gt 0.9) + (cmp_release_300mv gt 0.9)
print cmp_release_high

* trip offsets
meas tran trip_0v when v(cmp)=0.9 rise=1 from=45u to=66u
meas tran trip_500mv when v(cmp)=0.9 rise=1 from=72u to=96u
meas tran trip_300mv when v(cmp)=0.9 rise=1 from=102u to=126u
meas tran ramp_trip_0v find v(ramp) at=trip_0v
meas tran vin_trip_0v find v(vin) at=trip_0v
meas tran ramp_trip_500mv find v(ramp) at=trip_500mv
meas tran vin_trip_500mv find v(vin) at=trip_500mv
meas tran ramp_trip_300mv find v(ramp) at=trip_300mv
meas tran vin_trip_300mv find v(vin) at=trip_300mv
let offset_0v_mv = 1000 * (ramp_trip_0v - vin_trip_0v)
let offset_500mv_mv = 1000 * (ramp_trip_500mv - vin_trip_500mv)
let offset_300mv_mv = 1000 * (ramp_trip_300mv - vin_trip_300mv)
* The limit is on the size of the difference, so its magnitude is printed.
let offset_difference_mv = abs(offset_500mv_mv - offset_0v_mv)
print offset_0v_mv offset_500mv_mv offset_300mv_mv offset_difference_mv

* part of the offset change that is not linear in the input level
* A linear dependence scales Dn and Dp alike and cancels in theta, so only the
* 0.3 V offset's distance from the line through the two ends reaches theta.
let offset_nonlinear_mv = offset_300mv_mv - offset_0v_mv - (vin_trip_300mv - vin_trip_0v) * (offset_500mv_mv - offset_0v_mv) / (vin_trip_500mv - vin_trip_0v)
print offset_nonlinear_mv

* least trip offset over the three readings, zero if the output is high at any release
* A positive figure means every reading, D0 included, starts counting with the output low.
let release_margin_mv = min(offset_0v_mv, min(offset_300mv_mv, offset_500mv_mv))
if cmp_release_high gt 0
  let release_margin_mv = 0
end
print release_margin_mv
.endc

.end
