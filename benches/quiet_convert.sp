* zapthermo quiet mode: four fast conversions from one start, channel on transistors, sequencer in d_cosim
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
xchannel vdd 0 sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp power_down zapthermo_channel
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"
.param tstart=45u tstop=190u
.csparam tstop={tstop}
.csparam clock_high={vdd}
.csparam clock_delay=11.5u

* one start after the wake count (44.05 us), fast mode, average[1:0] = 1 (N = 4)
* Four fast conversions take up to 140 us (ss, cold end).
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+302n} {vdd} {tstart+304n} 0)
vmode mode_src 0 0
vaverage0 average0_src 0 {vdd}
vaverage1 average1_src 0 0

.save v(start_pin) v(done) v(overflow) v(ramp_reset) v(xchannel.vn1) v(xchannel.vp3)
+ v(code_d0_0) v(code_d0_1) v(code_d0_2) v(code_d0_3) v(code_d0_4) v(code_d0_5)
+ v(code_d0_6) v(code_d0_7) v(code_d0_8) v(code_d0_9) v(code_d0_10) v(code_d0_11)
+ v(code_d0_12) v(code_d0_13) v(code_d0_14) v(code_d0_15) v(code_d0_16) v(code_d0_17)
+ v(code_dn_0) v(code_dn_1) v(code_dn_2) v(code_dn_3) v(code_dn_4) v(code_dn_5)
+ v(code_dn_6) v(code_dn_7) v(code_dn_8) v(code_dn_9) v(code_dn_10) v(code_dn_11)
+ v(code_dn_12) v(code_dn_13) v(code_dn_14) v(code_dn_15) v(code_dn_16) v(code_dn_17)
+ v(code_dp_0) v(code_dp_1) v(code_dp_2) v(code_dp_3) v(code_dp_4) v(code_dp_5)
+ v(code_dp_6) v(code_dp_7) v(code_dp_8) v(code_dp_9) v(code_dp_10) v(code_dp_11)
+ v(code_dp_12) v(code_dp_13) v(code_dp_14) v(code_dp_15) v(code_dp_16) v(code_dp_17)

.option klu

.control
* clock from just before the reset is released, as in convert_fast
alter @vclock[pulse] = [ 0 $&clock_high $&clock_delay 1n 1n 24n 50n ]
tran 2n $&tstop 0 10n

* run timing
meas tran start_at when v(start_pin)=0.9 rise=1
meas tran done_at when v(done)=0.9 rise=1
let conversion_time_us = (done_at - start_at) * 1e6
print conversion_time_us

* each conversion ends with the third rise of ramp_reset in it
meas tran conversion_end_1 when v(ramp_reset)=0.9 rise=3 from=$&start_at
meas tran conversion_end_2 when v(ramp_reset)=0.9 rise=6 from=$&start_at
meas tran conversion_end_3 when v(ramp_reset)=0.9 rise=9 from=$&start_at
meas tran conversion_end_4 when v(ramp_reset)=0.9 rise=12 from=$&start_at
let conversion_1_us = (conversion_end_1 - start_at) * 1e6
let conversion_2_us = (conversion_end_2 - conversion_end_1) * 1e6
let conversion_3_us = (conversion_end_3 - conversion_end_2) * 1e6
let conversion_4_us = (conversion_end_4 - conversion_end_3) * 1e6
print conversion_1_us conversion_2_us conversion_3_us conversion_4_us

* running sums as waveforms, so they can be read at any time
let d0_sum = 0 * time
let dn_sum = 0 * time
let dp_sum = 0 * time
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let d0_sum = d0_sum + weight * (v(code_d0_$bit) gt 0.9)
  let dn_sum = dn_sum + weight * (v(code_dn_$bit) gt 0.9)
  let dp_sum = dp_sum + weight * (v(code_dp_$bit) gt 0.9)
  let weight = weight * 2
end

* final sums, 0.5 us after done
let read_at = done_at + 0.5u
meas tran s0 find d0_sum at=$&read_at
meas tran sn find dn_sum at=$&read_at
meas tran sp find dp_sum at=$&read_at
meas tran overflow_level find v(overflow) at=$&read_at
let overflow = overflow_level gt 0.9

* D0 of each conversion from the running d0 sum
* Every reading ends with ramp_reset rising, so the ground readings end at
* its rises 1, 4, 7 and 10 after the start; the sum is read 0.2 us later.
meas tran ground_end_1 when v(ramp_reset)=0.9 rise=1 from=$&start_at
meas tran ground_end_2 when v(ramp_reset)=0.9 rise=4 from=$&start_at
meas tran ground_end_3 when v(ramp_reset)=0.9 rise=7 from=$&start_at
meas tran ground_end_4 when v(ramp_reset)=0.9 rise=10 from=$&start_at
let read_1 = ground_end_1 + 0.2u
let read_2 = ground_end_2 + 0.2u
let read_3 = ground_end_3 + 0.2u
let read_4 = ground_end_4 + 0.2u
meas tran d0_sum_1 find d0_sum at=$&read_1
meas tran d0_sum_2 find d0_sum at=$&read_2
meas tran d0_sum_3 find d0_sum at=$&read_3
meas tran d0_sum_4 find d0_sum at=$&read_4
let d0_each = vector(4)
let d0_each[0] = d0_sum_1
let d0_each[1] = d0_sum_2 - d0_sum_1
let d0_each[2] = d0_sum_3 - d0_sum_2
let d0_each[3] = d0_sum_4 - d0_sum_3
* The sums are read as sums of bit levels, so each difference is rounded to a whole count.
let d0_each = floor(d0_each + 0.5)
let d0_1 = d0_each[0]
let d0_2 = d0_each[1]
let d0_3 = d0_each[2]
let d0_4 = d0_each[3]
print d0_1 d0_2 d0_3 d0_4

* analog ratio over the run
meas tran vn1_mean avg v(xchannel.vn1) from=$&start_at to=$&done_at
meas tran vp3_mean avg v(xchannel.vp3) from=$&start_at to=$&done_at
let ratio = vn1_mean / vp3_mean
print s0 sn sp overflow vn1_mean vp3_mean ratio

* Figures are printed only for a finished run with the reference up, whose
* ground readings add up to the final sum.
if (overflow = 0) & (sp > s0) & (vp3_mean > 0.15) & (vn1_mean > 0.2) & (d0_sum_4 = s0) & (vecmin(d0_each) gt 0)
  let theta = (sn - s0) / (sp - s0)
  let theta_error_pct = 100 * abs(theta - ratio) / ratio
* The dither puts the odd conversions about half a count higher, so each
* ground reading is compared with the one of the same parity: the first
* (after idle) with the third (after a Vp3 trip), the second with the fourth.
  let d0_spread = max(abs(d0_1 - d0_3), abs(d0_2 - d0_4))
  print theta theta_error_pct d0_spread
else
  echo "the four conversions did not complete with the reference up: no figure"
end
.endc

.end
