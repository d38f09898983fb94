* zapthermo mux: error of vin at each ramp release, and the charge the switches draw from vn1 and vp3

* supply, and the drivers' own supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 10p
vdrive vdrive 0 {vdd}

* sensor nodes through the core's output impedance, each at the top of its range over temperature,
* where the switch has the least overdrive and the off switches the most drain voltage
vvn1 vn1_source 0 0.55
vprobe_vn1 vn1_source vn1_series 0
rvn1 vn1_series vn1 30k
vvp3 vp3_source 0 0.36
vprobe_vp3 vp3_source vp3_series 0
rvp3 vp3_series vp3 30k

xdut vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux

* comparator input pair as the load of vin, ramp held at vss as in reset
* The units, their wells on the tail and their drains near the folding nodes' 0.13 V are those of the
* comparator; the tail is an ideal 1 uA.
itail vdd tail 1u
vfold fold 0 0.13
vramp ramp 0 0
xvin_1 fold vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_2 fold vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_3 fold vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_4 fold vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_1 fold ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_2 fold ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_3 fold ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_4 fold ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_5 fold ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* selects in the sequencer's order, each through a kit buffer like the output stage of its flops
* Clock edge k is at 1 us + k x 50 ns, the start edge is k = 0 and the conversion reads D0 39, Dn 205 and
* Dp 181, as in the fast conversion at tt of the sequencer notes.
*   k = 0     ground off, 1 vn1 preset on, 33 off, 34 ground on, 65 ground release (4.25 us)
*   k = 105   ground off, 106 vn1 on, 170 vn1 release (9.5 us)
*   k = 376   vn1 off, 377 vp3 on, 441 vp3 release (23.05 us)
*   k = 623   vp3 off, 624 ground on as in idle
* The sequencer never steps from ground straight to vp3. That step is the largest onto vp3 at every
* corner, so it is added at the end:
*   k = 700   ground off, 701 vp3 on, 765 vp3 release (39.25 us)
vsel_gnd gnd_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0 2.7u 0 2.7002u {vdd} 6.25u {vdd} 6.2502u 0
+ 32.2u 0 32.2002u {vdd} 36u {vdd} 36.0002u 0)
vsel_vn1 vn1_select 0 pwl(0 0 1.05u 0 1.0502u {vdd} 2.65u {vdd} 2.6502u 0 6.3u 0 6.3002u {vdd}
+ 19.8u {vdd} 19.8002u 0)
vsel_vp3 vp3_select 0 pwl(0 0 19.85u 0 19.8502u {vdd} 32.15u {vdd} 32.1502u 0 36.05u 0 36.0502u {vdd})
rsel_gnd gnd_source gnd_pad 1k
rsel_vn1 vn1_select vn1_pad 1k
rsel_vp3 vp3_select vp3_pad 1k
xselect_gnd gnd_pad 0 0 vdrive vdrive sel_gnd sky130_fd_sc_hd__buf_1
xselect_vn1 vn1_pad 0 0 vdrive vdrive sel_vn1 sky130_fd_sc_hd__buf_1
xselect_vp3 vp3_pad 0 0 vdrive vdrive sel_vp3 sky130_fd_sc_hd__buf_1

.save v(vin) v(vn1_source) v(vp3_source) i(vprobe_vn1) i(vprobe_vp3)

* The row is in microvolts, so the solver's tolerance on vin must sit well under its limit. reltol 1e-6
* of 0.55 V is 0.55 uV, where the default allows 0.55 mV.
.option klu reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
tran 1n 39.3u

* error of vin at each release
* meas keeps seven digits, a tenth of a microvolt at 0.55 V, so it reads the difference, not vin.
let error_vn1 = 1e6 * (v(vin) - v(vn1_source))
let error_vp3 = 1e6 * (v(vin) - v(vp3_source))
let error_gnd = 1e6 * v(vin)
meas tran error_gnd_uv find error_gnd at=4.25u
meas tran error_vn1_uv find error_vn1 at=9.5u
meas tran error_vp3_uv find error_vp3 at=23.05u
meas tran error_vp3_ground_uv find error_vp3 at=39.25u
let settling_error_uv = max(abs(error_vn1_uv), max(abs(error_vp3_uv), abs(error_vp3_ground_uv)))
print settling_error_uv

* charge drawn from each source when its switch closes and when it opens
* The current a switch draws in the 400 ns after a window is leakage, and comes off the window's
* integral.
meas tran drawn_vn1_on integ i(vprobe_vn1) from=6.29u to=6.69u
meas tran leak_vn1_on avg i(vprobe_vn1) from=6.69u to=7.09u
meas tran drawn_vn1_off integ i(vprobe_vn1) from=19.79u to=20.19u
meas tran leak_vn1_off avg i(vprobe_vn1) from=20.19u to=20.59u
meas tran drawn_vp3_on integ i(vprobe_vp3) from=19.84u to=20.24u
meas tran leak_vp3_on avg i(vprobe_vp3) from=20.24u to=20.64u
meas tran drawn_vp3_off integ i(vprobe_vp3) from=32.14u to=32.54u
meas tran leak_vp3_off avg i(vprobe_vp3) from=32.54u to=32.94u
let charge_vn1_on_fc = 1e15 * (drawn_vn1_on - 400e-9 * leak_vn1_on)
let charge_vn1_off_fc = 1e15 * (drawn_vn1_off - 400e-9 * leak_vn1_off)
let charge_vp3_on_fc = 1e15 * (drawn_vp3_on - 400e-9 * leak_vp3_on)
let charge_vp3_off_fc = 1e15 * (drawn_vp3_off - 400e-9 * leak_vp3_off)
print charge_vn1_on_fc charge_vn1_off_fc charge_vp3_on_fc charge_vp3_off_fc
.endc

.end
