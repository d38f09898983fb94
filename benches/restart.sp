* zapthermo restart case: first start after power-up and start right after a mode change
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"

* The first start is the first the sequencer takes after power-up: start is
* held from before the rst_n release until past the end of the wake count
* (24.85 us with 256 cycles), and falls long before that conversion can end.
* The second comes right after a mode change from fine to fast, the third
* after everything has settled. A fast conversion takes up to 35 us (ss, cold
* end), so each start comes at least 2 us after the slowest done of the one
* before, and the mode pin moves only while idle.
vstart start_src 0 pwl(0 0 12.1u 0 12.102u {vdd} 33u {vdd} 33.002u 0
+ 62u 0 62.002u {vdd} 62.3u {vdd} 62.302u 0
+ 99u 0 99.002u {vdd} 99.3u {vdd} 99.302u 0)
vmode mode_src 0 pwl(0 0 60u 0 60.002u {vdd} 61.9u {vdd} 61.902u 0)

.save v(start_pin) v(done) v(busy)
+ v(code_d0_0) v(code_d0_1) v(code_d0_2) v(code_d0_3) v(code_d0_4) v(code_d0_5)
+ v(code_d0_6) v(code_d0_7) v(code_d0_8) v(code_d0_9) v(code_d0_10) v(code_d0_11)
+ v(code_dn_0) v(code_dn_1) v(code_dn_2) v(code_dn_3) v(code_dn_4) v(code_dn_5)
+ v(code_dn_6) v(code_dn_7) v(code_dn_8) v(code_dn_9) v(code_dn_10) v(code_dn_11)
+ v(code_dp_0) v(code_dp_1) v(code_dp_2) v(code_dp_3) v(code_dp_4) v(code_dp_5)
+ v(code_dp_6) v(code_dp_7) v(code_dp_8) v(code_dp_9) v(code_dp_10) v(code_dp_11)

.option klu

.control
* The clock runs from power-up here, like the wake count from the rst_n
* release. A 10 ns step limit between clock edges gives the same codes as
* 2 ns (design notes).
tran 2n 135.5u 0 10n

* codes of each conversion, read 1 us after its done edge
meas tran first_done when v(done)=0.9 rise=1
meas tran second_done when v(done)=0.9 rise=2
meas tran third_done when v(done)=0.9 rise=3
meas tran first_start when v(busy)=0.9 rise=1 from=24u
let first_start_us = first_start * 1e6
print first_start_us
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
