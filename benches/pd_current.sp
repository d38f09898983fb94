* zapthermo standby current: the channel and its gate-level sequencer with pd high
.include ../circuit/zapthermo_channel.spice
.include ../build/rtl/zapthermo_sequencer.spice

* supply through the source impedance
* The channel, the sequencer and its clock buffer share vdd, so i(vsupply) is
* the row's figure. The other drivers get their own supply. The run starts at
* the op point with rst_n low, so the logic needs no power-up.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 10p
vdrive vdrive 0 {vdd}

* 20 MHz clock, kept running through power-down as the sensor's clock is
vclock clock_src 0 pulse(0 {vdd} 0.1u 1n 1n 24n 50n)
rclock clock_src clock_pad 50
xclock clock_pad 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* pins
* pd is high from power-up, so the wake count that follows the rst_n release
* goes straight to power-down once pd has passed its synchronizer.
vreset reset_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rreset reset_src reset_pad 1k
xreset reset_pad 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_1
vpd pd_src 0 {vdd}
rpd pd_src pd_pad 1k
xpd pd_pad 0 0 vdrive vdrive pd_pin sky130_fd_sc_hd__buf_1

* channel and sequencer
* A 0 V probe in the sequencer's supply splits the current between the two.
xchannel vdd 0 sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp power_down zapthermo_channel
vprobe_logic vdd vdd_logic 0
xsequencer vdd_logic 0 clk rst_n 0 0 0 0 cmp pd_pin sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine
+ busy done overflow d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 d0_10 d0_11 d0_12 d0_13 d0_14 d0_15 d0_16 d0_17
+ dn_0 dn_1 dn_2 dn_3 dn_4 dn_5 dn_6 dn_7 dn_8 dn_9 dn_10 dn_11 dn_12 dn_13 dn_14 dn_15 dn_16 dn_17
+ dp_0 dp_1 dp_2 dp_3 dp_4 dp_5 dp_6 dp_7 dp_8 dp_9 dp_10 dp_11 dp_12 dp_13 dp_14 dp_15 dp_16 dp_17 power_down
+ zapthermo_sequencer

.save i(vsupply) i(vprobe_logic) v(vdd) v(power_down) v(busy) v(sel_gnd) v(ramp_reset) v(cmp)
+ v(xchannel.vbp) v(xchannel.vn1)

.option trtol=1 klu

.control
* Same step control as the fine-mode current bench, for the kit flops at the
* clock edges.
tran 10n 1.7u 0 50n

* standby state reached
meas tran power_down_at when v(power_down)=0.9 rise=1
meas tran power_down_level find v(power_down) at=1.65u
meas tran busy_level find v(busy) at=1.65u
meas tran ground_level find v(sel_gnd) at=1.65u
meas tran reset_level find v(ramp_reset) at=1.65u
meas tran cmp_level find v(cmp) at=1.65u
meas tran vbp_level find v(xchannel.vbp) at=1.65u
meas tran vdd_level find v(vdd) at=1.65u
let power_down_us = power_down_at * 1e6
print power_down_us
if (power_down_level lt 1.5) | (busy_level gt 0.3) | (ground_level lt 1.5) | (reset_level lt 1.5) | (cmp_level gt 0.3)
  echo "channel not in power-down with ground selected and the ramp in reset, no figure is printed"
  quit 1
end
if (vdd_level - vbp_level) gt 0.05
  echo "mirror gate line not at vdd in power-down, no figure is printed"
  quit 1
end

* 10 whole clock periods, from 0.85 us after power-down, and the channel's
* share in each half, which shows that its nodes have come to rest
meas tran supply_current avg i(vsupply) from=1.2u to=1.7u
meas tran logic_current avg i(vprobe_logic) from=1.2u to=1.7u
meas tran early_supply avg i(vsupply) from=1.2u to=1.45u
meas tran early_logic avg i(vprobe_logic) from=1.2u to=1.45u
meas tran late_supply avg i(vsupply) from=1.45u to=1.7u
meas tran late_logic avg i(vprobe_logic) from=1.45u to=1.7u
let channel_early_ua = (-early_supply - early_logic) * 1e6
let channel_late_ua = (-late_supply - late_logic) * 1e6
print channel_early_ua channel_late_ua
let supply_ua = -supply_current * 1e6
let sequencer_ua = logic_current * 1e6
let channel_ua = supply_ua - sequencer_ua
print supply_ua sequencer_ua channel_ua
.endc

.end
