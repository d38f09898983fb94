* zapthermo fast-mode conversion: channel on transistors, sequencer in d_cosim
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"
.param mode_fine=0 tstart=40u tstop=80u
.csparam tstop={tstop}

* one start pulse once the reference has settled
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+302n} {vdd} {tstart+304n} 0)
vmode mode_src 0 {mode_fine*vdd}

.save v(start_pin) v(done) v(overflow) v(xchannel.vn1) v(xchannel.vp3)
+ v(code_d0_0) v(code_d0_1) v(code_d0_2) v(code_d0_3) v(code_d0_4) v(code_d0_5)
+ v(code_d0_6) v(code_d0_7) v(code_d0_8) v(code_d0_9) v(code_d0_10) v(code_d0_11)
+ v(code_dn_0) v(code_dn_1) v(code_dn_2) v(code_dn_3) v(code_dn_4) v(code_dn_5)
+ v(code_dn_6) v(code_dn_7) v(code_dn_8) v(code_dn_9) v(code_dn_10) v(code_dn_11)
+ v(code_dp_0) v(code_dp_1) v(code_dp_2) v(code_dp_3) v(code_dp_4) v(code_dp_5)
+ v(code_dp_6) v(code_dp_7) v(code_dp_8) v(code_dp_9) v(code_dp_10) v(code_dp_11)

.control
tran 2n $&tstop
let last = length(time) - 1

* conversion timing
meas tran start_at when v(start_pin)=0.9 rise=1
meas tran done_at when v(done)=0.9 rise=1
let conversion_time_us = (done_at - start_at) * 1e6

* codes from the bridged output bits
let d0 = 0
let dn = 0
let dp = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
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
