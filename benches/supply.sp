* zapthermo core supply sensitivity: reading and reference current over 1.62 V to 1.98 V

* supply ramp, then five supply levels held 40 us each
vsupply supply 0 pwl(0 0 10u 1.62 80u 1.62 81u 1.71 120u 1.71 121u 1.80 160u 1.80
+ 161u 1.89 200u 1.89 201u 1.98 240u 1.98)
rsupply supply vdd 0.5
csupply vdd 0 10p

* core with its next stages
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

.save i(vprobe) v(vn1) v(vp3)

.option klu

.control
* supply sweep, each level read over the last 5 us of its hold
tran 50n 240u
let corner_temperature = $temp
print corner_temperature
meas tran vn1_162 avg v(vn1) from=75u to=80u
meas tran vp3_162 avg v(vp3) from=75u to=80u
meas tran current_162 avg i(vprobe) from=75u to=80u
meas tran vn1_171 avg v(vn1) from=115u to=120u
meas tran vp3_171 avg v(vp3) from=115u to=120u
meas tran current_171 avg i(vprobe) from=115u to=120u
meas tran vn1_180 avg v(vn1) from=155u to=160u
meas tran vp3_180 avg v(vp3) from=155u to=160u
meas tran current_180 avg i(vprobe) from=155u to=160u
meas tran vn1_189 avg v(vn1) from=195u to=200u
meas tran vp3_189 avg v(vp3) from=195u to=200u
meas tran current_189 avg i(vprobe) from=195u to=200u
meas tran vn1_198 avg v(vn1) from=235u to=240u
meas tran vp3_198 avg v(vp3) from=235u to=240u
meas tran current_198 avg i(vprobe) from=235u to=240u
let theta = vector(5)
let current = vector(5)
let theta[0] = vn1_162 / vp3_162
let theta[1] = vn1_171 / vp3_171
let theta[2] = vn1_180 / vp3_180
let theta[3] = vn1_189 / vp3_189
let theta[4] = vn1_198 / vp3_198
let current[0] = current_162
let current[1] = current_171
let current[2] = current_180
let current[3] = current_189
let current[4] = current_198
let current_min_ua = vecmin(current) * 1e6
let theta_span = vecmax(theta) - vecmin(theta)
let current_change_pct_all = (vecmax(current) - vecmin(current)) / mean(current) * 100
print current_min_ua theta_span

* Every later tran opens a new plot, so results are carried in shell variables.
set current_min_ua = "$&current_min_ua"
set theta_span = "$&theta_span"
set current_change = "$&current_change_pct_all"

* slope of the reading, 1 K either side of the corner temperature, at 1.80 V
let temperature_low = corner_temperature - 1
let temperature_high = corner_temperature + 1
set temperature_high = "$&temperature_high"
option temp=$&temperature_low
tran 50n 180u
meas tran current_cold avg i(vprobe) from=155u to=160u
meas tran vn1_cold avg v(vn1) from=155u to=160u
meas tran vp3_cold avg v(vp3) from=155u to=160u
let theta_cold = vn1_cold / vp3_cold
set theta_cold = "$&theta_cold"
set current_cold = "$&current_cold"
option temp=$temperature_high
tran 50n 180u
meas tran current_hot avg i(vprobe) from=155u to=160u
meas tran vn1_hot avg v(vn1) from=155u to=160u
meas tran vp3_hot avg v(vp3) from=155u to=160u
let theta_slope_per_k = (vn1_hot / vp3_hot - $theta_cold) / 2
print theta_slope_per_k

* Figures are printed only when every point is in the working state.
if ($current_min_ua > 0.3) & ($current_cold > 0.3e-6) & (current_hot > 0.3e-6) & (abs(theta_slope_per_k) > 1e-4)
  let temperature_shift_c = $theta_span / abs(theta_slope_per_k)
  let current_change_pct = $current_change
  print temperature_shift_c current_change_pct
else
  echo "a supply or temperature point is at zero current"
end
.endc

.end
