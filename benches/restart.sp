* zapthermo restart cases: first start after power-up, after a mode change and after power-down
.include channel_stimulus.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"

* the channel's four cells, with a 0 V probe in the reference current that
* the core sends to the comparator
xcore vdd 0 vn1 vp3 vbp vbpc ibias power_down zapthermo_core
vprobe ibias ibias_comparator 0
xramp vdd 0 vbp vbpc ramp_fast ramp_fine ramp_reset ramp zapthermo_ramp
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias_comparator ramp vin cmp power_down zapthermo_comparator

* Four fast conversions. The first is the first start the sequencer takes
* after power-up: start is held from before the rst_n release until past the
* end of the wake count (44.05 us with 640 cycles). The second comes right
* after a mode change from fine to fast, the third after everything has
* settled. Then pd is high for 4 us, long enough for every pd switch to pull
* its node to the rail, and the fourth is the first start taken after the
* wake count that follows (about 192.2 us). A fast conversion takes up to
* 35 us (ss, cold end), so each start comes at least 1 us after the slowest
* done of the one before, and the mode and pd pins move only while idle.
vstart start_src 0 pwl(0 0 12.1u 0 12.102u {vdd} 46u {vdd} 46.002u 0
+ 82.5u 0 82.502u {vdd} 82.8u {vdd} 82.802u 0
+ 119.5u 0 119.502u {vdd} 119.8u {vdd} 119.802u 0
+ 190u 0 190.002u {vdd} 194u {vdd} 194.002u 0)
vmode mode_src 0 pwl(0 0 80.5u 0 80.502u {vdd} 82.4u {vdd} 82.402u 0)
vpd pd_src 0 pwl(0 0 156u 0 156.002u {vdd} 160u {vdd} 160.002u 0)

.save v(start_pin) v(done) v(busy) v(power_down) v(ramp_reset) i(vprobe)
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
tran 2n 228.5u 0 10n

* power-down reached and left
meas tran power_down_at when v(power_down)=0.9 rise=1
meas tran wake_at when v(power_down)=0.9 fall=1
let power_down_us = power_down_at * 1e6
let wake_us = wake_at * 1e6
print power_down_us wake_us

* first start after each wake count: busy rises for the wake, falls at its
* end, and rises again for the conversion
meas tran first_start when v(busy)=0.9 rise=2
meas tran wake_start when v(busy)=0.9 rise=1 from=$&wake_at
let first_start_us = first_start * 1e6
let wake_start_us = wake_start * 1e6
print first_start_us wake_start_us

* codes of each conversion, read 1 us after its done edge
meas tran first_done when v(done)=0.9 rise=1
meas tran second_done when v(done)=0.9 rise=2
meas tran third_done when v(done)=0.9 rise=3
meas tran fourth_done when v(done)=0.9 rise=4
let index = 1
foreach finish $&first_done $&second_done $&third_done $&fourth_done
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
  if index eq 4
    let theta_wake = (dn - d0) / (dp - d0)
  end
  let index = index + 1
end
let power_up_shift_pct = 100 * abs(theta_power_up - theta_settled) / theta_settled
let mode_change_shift_pct = 100 * abs(theta_mode_change - theta_settled) / theta_settled
let wake_shift_pct = 100 * abs(theta_wake - theta_settled) / theta_settled
print theta_power_up theta_mode_change theta_settled theta_wake
print power_up_shift_pct mode_change_shift_pct wake_shift_pct

* Reference current at the first ramp release of a conversion, as its mean
* over the 0.5 us before the release (the release edge itself kicks the
* bias line), after each wake count and in the settled conversion.
meas tran power_up_release when v(ramp_reset)=0.9 fall=1 from=$&first_start
meas tran settled_release when v(ramp_reset)=0.9 fall=1 from=119.5u
meas tran wake_release when v(ramp_reset)=0.9 fall=1 from=$&wake_start
let power_up_from = power_up_release - 0.5u
let settled_from = settled_release - 0.5u
let wake_from = wake_release - 0.5u
meas tran power_up_current avg i(vprobe) from=$&power_up_from to=$&power_up_release
meas tran settled_current avg i(vprobe) from=$&settled_from to=$&settled_release
meas tran wake_current avg i(vprobe) from=$&wake_from to=$&wake_release
let power_up_reference_pct = 100 * abs(power_up_current / settled_current - 1)
let pd_reference_pct = 100 * abs(wake_current / settled_current - 1)
let wake_reference_pct = pd_reference_pct
if power_up_reference_pct gt pd_reference_pct
  let wake_reference_pct = power_up_reference_pct
end
print power_up_reference_pct pd_reference_pct wake_reference_pct
.endc

.end
