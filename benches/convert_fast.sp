* zapthermo fast-mode conversion: channel on transistors, sequencer in d_cosim
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
xchannel vdd 0 sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp power_down zapthermo_channel
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"
.param mode_fine=0 average0=0 average1=0 tstart=45u tstop=85u
.csparam tstop={tstop}
.csparam clock_high={vdd}
.csparam clock_delay=11.5u

* one start pulse after the wake count that follows the rst_n release (44.05 us)
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+302n} {vdd} {tstart+304n} 0)
vmode mode_src 0 {mode_fine*vdd}

* average[1:0] gives N = 1, 4, 16 or 64 conversions from the one start
vaverage0 average0_src 0 {average0*vdd}
vaverage1 average1_src 0 {average1*vdd}

.save v(start_pin) v(done) v(overflow) v(xchannel.vn1) v(xchannel.vp3)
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
* The clock starts half a microsecond before rst_n rises at 12 us, so the
* d_cosim sequencer still takes its reset on clock edges. An idle clock costs
* as much as a conversion, because its edges set the time step.
alter @vclock[pulse] = [ 0 $&clock_high $&clock_delay 1n 1n 24n 50n ]

* A 10 ns step limit between clock edges gives the same codes as 2 ns in a
* third less time (design notes).
tran 2n $&tstop 0 10n
let last = length(time) - 1

* conversion timing
meas tran start_at when v(start_pin)=0.9 rise=1
meas tran done_at when v(done)=0.9 rise=1
let conversion_time_us = (done_at - start_at) * 1e6

* codes from the bridged output bits, the sums of N readings when averaging
let d0 = 0
let dn = 0
let dp = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let level = v(code_d0_$bit)[last]
  let d0 = d0 + weight * (level gt 0.9)
  let level = v(code_dn_$bit)[last]
  let dn = dn + weight * (level gt 0.9)
  let level = v(code_dp_$bit)[last]
  let dp = dp + weight * (level gt 0.9)
  let weight = weight * 2
end
let level = v(overflow)[last]
let overflow = level gt 0.9

* analog ratio over the conversion
meas tran vn1_mean avg v(xchannel.vn1) from=$&start_at to=$&done_at
meas tran vp3_mean avg v(xchannel.vp3) from=$&start_at to=$&done_at
let ratio = vn1_mean / vp3_mean

print d0 dn dp overflow conversion_time_us vn1_mean vp3_mean ratio

* The figure is printed only for a finished conversion with the reference up.
if (overflow = 0) & (dp > d0) & (vp3_mean > 0.15) & (vn1_mean > 0.2)
  let theta = (dn - d0) / (dp - d0)
  let theta_error_pct = 100 * abs(theta - ratio) / ratio
  print theta theta_error_pct
else
  echo "conversion did not complete with the reference up: no theta"
end
.endc

.end
