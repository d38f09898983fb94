* zapthermo fine-mode noise estimate from .noise, referred to temperature
.param hold=0.3
.csparam vdd={vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* blocks in fine mode with the ramp released
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias ramp vin cmp 0 zapthermo_comparator
xcmp_load cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_1

* The ramp leg runs into a held node, so .noise sees its current noise in
* hsense; a second ramp cell charges its capacitor to give C from the slope.
xramp vdd 0 vbp vbpc fast_pin fine_pin hold_reset ramp_leg zapthermo_ramp
vsense ramp_leg ramp_hold 0
vhold ramp_hold 0 dc {hold} ac 1
hsense leg_current 0 vsense 1
xramp_free vdd 0 vbp vbpc fast_pin fine_pin free_reset ramp_free zapthermo_ramp

* theta probe
* v(vn1, vp3_scaled) is vn1 - theta0 vp3, which moves by Vp3 times the change
* of theta, so core noise that moves Vn1 and Vp3 together is seen once.
escale vp3_scaled 0 vp3 0 1

* comparator ramp input at its trip point
vtrip ramp_src 0 dc 0.3 ac 1
rtrip ramp_src ramp 1

* control pins through their source impedance
vfast fast_src 0 0
rfast fast_src fast_pin 1k
vfine fine_src 0 {vdd}
rfine fine_src fine_pin 1k
vhold_reset hold_reset_src 0 0
rhold_reset hold_reset_src hold_reset 1k
vfree_reset free_reset_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rfree_reset free_reset_src free_reset 1k
vsel_ground sel_gnd_src 0 0
rsel_gnd sel_gnd_src sel_gnd 1k
vsel_vn1 sel_vn1_src 0 0
rsel_vn1 sel_vn1_src sel_vn1 1k
vsel_vp3 sel_vp3_src 0 0
rsel_vp3 sel_vp3_src sel_vp3 1k

.control
set sqrnoise
set filetype=ascii
let half = vdd / 2
set half = "$&half"
set supply_level = "$&vdd"

* operating point and reference check
* The trip sweeps read the reading levels back from this plot, op1.
op
let vn1 = v(vn1)
let vp3 = v(vp3)
let level_ground = 0
let level_vn1 = vn1
let level_vp3 = vp3
let ramp_current_na = abs(i(vsense)) * 1e9
print vn1 vp3 ramp_current_na
let theta0 = vn1 / vp3
set theta0 = "$&theta0"

* sensitivity of theta to temperature, same deck
let temp_low = $temp - 0.5
let temp_high = $temp + 0.5
dc temp $&temp_low $&temp_high 1
let theta_cold = v(vn1)[0] / v(vp3)[0]
let theta_hot = v(vn1)[1] / v(vp3)[1]
let theta_slope = (theta_hot - theta_cold) / 1
print theta_slope

* ramp capacitance from the free ramp's slope
tran 10n 12u
meas tran ramp_early find v(ramp_free) at=4u
meas tran ramp_late find v(ramp_free) at=10u

* ramp leg current noise
noise v(leg_current) vhold dec 10 0.1 1e9 1
setplot noise1
write noise.ramp

* Each reading is taken with the comparator held at its trip point. The
* reading names avoid gnd, which ngspice reads as node 0. Each .noise run
* makes two plots (spectrum, then integral); the ramp run made noise1 and
* noise2, so the spectra of the readings are noise3, noise5 and noise7.
* Every point of a trip sweep needs gmin stepping, because the self-biased
* core does not converge from the last point, so the coarse sweep covers only
* vin - 10 mV to vin + 90 mV, on the 2 mV grid from 0 V, and the fine one
* 2 mV either side of the coarse crossing, which the 2 mV steps place well
* within 1 mV.
set spectrum = 3
foreach reading ground vn1 vp3
  alter vsel_ground dc = 0
  alter vsel_vn1 dc = 0
  alter vsel_vp3 dc = 0
  alter vsel_$reading dc = $supply_level
  let level_now = op1.level_$reading
  let coarse_low = 2m * floor((level_now - 10m) / 2m)
  if coarse_low lt 0
    let coarse_low = 0
  end
  let coarse_high = coarse_low + 100m
  dc vtrip $&coarse_low $&coarse_high 2m
  meas dc coarse_$reading when v(xcomparator.second)=$half cross=1
  let low = coarse_$reading - 2m
  let high = coarse_$reading + 2m
  dc vtrip $&low $&high 20u
  meas dc trip_$reading when v(xcomparator.second)=$half cross=1
  print trip_$reading
  let trip_now = trip_$reading
  set trip = "$&trip_now"
  alter vtrip dc = $trip
  noise v(xcomparator.second) vtrip dec 10 0.1 1e9 1
  setplot noise$spectrum
  write noise.$reading
  let spectrum_next = $spectrum + 2
  set spectrum = "$&spectrum_next"
end

* core noise at vn1, at vp3 and at the theta probe, in one state
* The three runs give the correlation of the core's noise on the two nodes.
* The mux rests on ground as it does in idle, so neither node is loaded.
alter vsel_ground dc = $supply_level
alter vsel_vn1 dc = 0
alter vsel_vp3 dc = 0
alter escale gain = $theta0
op
let theta_probe_mv = (v(vn1) - v(vp3_scaled)) * 1000
print theta_probe_mv
if abs(theta_probe_mv) gt 1
  echo "theta probe is not balanced at the operating point"
  quit 1
end
noise v(vn1) vtrip dec 10 0.1 1e9 1
setplot noise9
write noise.core_vn1
noise v(vp3) vtrip dec 10 0.1 1e9 1
setplot noise11
write noise.core_vp3
noise v(vn1, vp3_scaled) vtrip dec 10 0.1 1e9 1
setplot noise13
write noise.theta
.endc

.end
