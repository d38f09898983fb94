* zapthermo ramp alone: fine ramp's departure from its best straight line

* supply through the source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* bias from ideal currents into a mirror unit and a cascode bias diode, the core's sizes
* 0.85 uA is the core's reference current at tt. The row judges the shape of the ramp, so the same
* current serves every corner.
iunit vbp 0 0.85u
xunit_mirror unit_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit_cascode vbp vbpc unit_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
icascode vbpc 0 0.85u
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
* The operating point at ss put vbp at -630 kV, with the cascode off and the current source against a
* junction, and a nodeset did not move it. vbp is held near its working value for the operating point only.
.ic v(vbp)={vdd - 0.7}

* fine mode, fast leg dumped, reset released at 5 us
vfast fast_source 0 0
vfine fine_source 0 {vdd}
vreset reset_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rfast fast_source fast 1k
rfine fine_source fine 1k
rreset reset_source reset 1k

xdut vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp

* load: the comparator's five ramp-side input devices, their tail held 0.6 V above the ramp
etail tail 0 ramp 0 1
vtail tail tail_shifted -0.6
vfold fold 0 0.3
xload_1 fold ramp tail_shifted tail_shifted sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_2 fold ramp tail_shifted tail_shifted sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_3 fold ramp tail_shifted tail_shifted sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_4 fold ramp tail_shifted tail_shifted sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_5 fold ramp tail_shifted tail_shifted sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(ramp) v(vbp) v(vdd)

.option klu

.control
tran 0.5u 140u 0 0.5u

* bias in its working state before the release
meas tran vbp_release find v(vbp) at=4.9u
meas tran vdd_release find v(vdd) at=4.9u
let mirror_vsg = vdd_release - vbp_release
if (mirror_vsg lt 0.2) | (mirror_vsg gt 1.2)
  echo "vbp out of its working range, no figure is printed"
  quit 1
end

* window from 0.05 V to 0.65 V, which holds every trip point (ground reading near 0.09 V, Vn1 up to 0.64 V)
meas tran time_low when v(ramp)=0.05 rise=1 from=5u
meas tran time_high when v(ramp)=0.65 rise=1 from=5u
let fine_counts = 0.7 / (0.6 / (time_high - time_low)) * 20e6
print fine_counts

* straight-line fit
linearize v(ramp)
if vecmax(v(ramp)) lt 0.65
  echo "the ramp stops short of 0.65 V, no figure is printed"
  quit 1
end
let inside = (v(ramp) ge 0.05) * (v(ramp) le 0.65)
let share = mean(inside)
let time_mean = mean(inside * time) / share
let value_mean = mean(inside * v(ramp)) / share
let slope = mean(inside * (time - time_mean) * (v(ramp) - value_mean)) / mean(inside * (time - time_mean) ^ 2)
let departure = inside * (v(ramp) - value_mean - slope * (time - time_mean))
let ramp_nonlinearity_mv = 1000 * max(vecmax(departure), -vecmin(departure))
print ramp_nonlinearity_mv
.endc

.end
