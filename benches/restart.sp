* zapthermo restart case: start right after power-up and right after a mode change
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"

* first start as the reset is released, the second right after a mode change
* from fine to fast, the third after everything has settled. A fast conversion
* takes up to 35 us (ss, cold end, done at 47.1 us), so each start comes at
* least 1.9 us after the slowest done of the one before, and the mode pin moves
* only while idle.
vstart start_src 0 pwl(0 0 12.1u 0 12.102u {vdd} 12.4u {vdd} 12.402u 0
+ 51u 0 51.002u {vdd} 51.3u {vdd} 51.302u 0
+ 88u 0 88.002u {vdd} 88.3u {vdd} 88.302u 0)
vmode mode_src 0 pwl(0 0 49u 0 49.002u {vdd} 50.9u {vdd} 50.902u 0)

.save v(start_pin) v(done)
+ v(code_d0_0) v(code_d0_1) v(code_d0_2) v(code_d0_3) v(code_d0_4) v(code_d0_5)
+ v(code_d0_6) v(code_d0_7) v(code_d0_8) v(code_d0_9) v(code_d0_10) v(code_d0_11)
+ v(code_dn_0) v(code_dn_1) v(code_dn_2) v(code_dn_3) v(code_dn_4) v(code_dn_5)
+ v(code_dn_6) v(code_dn_7) v(code_dn_8) v(code_dn_9) v(code_dn_10) v(code_dn_11)
+ v(code_dp_0) v(code_dp_1) v(code_dp_2) v(code_dp_3) v(code_dp_4) v(code_dp_5)
+ v(code_dp_6) v(code_dp_7) v(code_dp_8) v(code_dp_9) v(code_dp_10) v(code_dp_11)

.option klu

.control
* The clock runs from power-up here, unlike the other channel benches, because
* the first conversion starts as the reset is released. A 10 ns step limit
* between clock edges gives the same codes as 2 ns (design notes).
tran 2n 127u 0 10n

* codes of each conversion, read 1 us after its done edge
meas tran first_done when v(done)=0.9 rise=1
meas tran second_done when v(done)=0.9 rise=2
meas tran third_done when v(done)=0.9 rise=3
let index = 1
foreach finish $&first_done $&second_done $&third_done
  let when = $finish + 1u
  let d0 = 0
  let dn = 0
  let dp = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran level_d0_$bit find v(code_d0_$bit) at=$&when
    meas tran level_dn_$bit find v(code_dn_$bit) at=$&when
    meas tran level_dp_$bit find v(code_dp_$bit) at=$&when
    let d0 = d0 + weight * (level_d0_$bit gt 0.9)
    let dn = dn + weight * (level_dn_$bit gt 0.9)
    let dp = dp + weight * (level_dp_$bit gt 0.9)
    let weight = weight * 2
  end
  if index eq 1
    let theta_power_up = (dn - d0) / (dp - d0)
  end
  if index eq 2
    let theta_mode_change = (dn - d0) / (dp - d0)
  end
  if index eq 3
    let theta_settled = (dn - d0) / (dp - d0)
  end
  let index = index + 1
end
let power_up_shift_pct = 100 * abs(theta_power_up - theta_settled) / theta_settled
let mode_change_shift_pct = 100 * abs(theta_mode_change - theta_settled) / theta_settled
print theta_power_up theta_mode_change theta_settled power_up_shift_pct mode_change_shift_pct
.endc

.end
