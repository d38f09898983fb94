* zapthermo supply current in a fine-mode window: select, reset and ramp of the ground reading
.include ../circuit/zapthermo_channel.spice
.include ../build/rtl/zapthermo_sequencer.spice

* The sequencer starts idle, after its wake count, from initial conditions on
* every flop's latch; the reference starts at its op point. Each clock period
* of the gate-level netlist costs about 10 s, so simulating the 640 cycles of
* wake after a reset release would add nearly two hours.
.include ../build/rtl/zapthermo_sequencer_idle.ic
.param tstart=1u

* supply through the source impedance
* The channel, the synthesised sequencer and its clock buffer share vdd, so
* i(vsupply) is the row's figure, clock pin charge included. The other bench
* drivers get their own supply.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
csupply vdd 0 10p
vdrive vdrive 0 {vdd}

* 20 MHz clock from a 50 ohm source into a kit buffer
* The buffer sits behind the sequencer's probe, so the charge of the flops'
* clock pins is counted as the sequencer's. The clock starts 10 cycles
* before the start pulse.
vclock clock_src 0 pulse(0 {vdd} {tstart-0.5u} 1n 1n 24n 50n)
rclock clock_src clock_pad 50
xclock clock_pad 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* reset, start and mode pins
* start and mode_fine are synchronous to clk: a driver clocked on the falling
* edge launches the start pulse half a period before the rising edge that
* samples it (tstart + 50 ns), and holds it for six periods.
vreset reset_src 0 {vdd}
rreset reset_src reset_pad 1k
xreset reset_pad 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_1
vstart start_src 0 pwl(0 0 {tstart+25n} 0 {tstart+27n} {vdd} {tstart+325n} {vdd} {tstart+327n} 0)
rstart start_src start_pad 1k
xstart start_pad 0 0 vdrive vdrive start_pin sky130_fd_sc_hd__buf_1
vmode mode_src 0 {vdd}
rmode mode_src mode_pad 1k
xmode mode_pad 0 0 vdrive vdrive mode_pin sky130_fd_sc_hd__buf_1

* channel and sequencer
* A 0 V probe in the sequencer's supply splits the current between the two.
xchannel vdd 0 sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp power_down zapthermo_channel
vprobe_logic vdd vdd_logic 0
vpd pd_src 0 0
rpd pd_src pd_pad 1k
xpd pd_pad 0 0 vdrive vdrive pd_pin sky130_fd_sc_hd__buf_1
xsequencer vdd_logic 0 clk rst_n start_pin mode_pin 0 0 cmp pd_pin sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine
+ busy done overflow d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 d0_10 d0_11 d0_12 d0_13 d0_14 d0_15 d0_16 d0_17
+ dn_0 dn_1 dn_2 dn_3 dn_4 dn_5 dn_6 dn_7 dn_8 dn_9 dn_10 dn_11 dn_12 dn_13 dn_14 dn_15 dn_16 dn_17
+ dp_0 dp_1 dp_2 dp_3 dp_4 dp_5 dp_6 dp_7 dp_8 dp_9 dp_10 dp_11 dp_12 dp_13 dp_14 dp_15 dp_16 dp_17 power_down
+ zapthermo_sequencer

.save i(vsupply) i(vprobe_logic) v(start_pin) v(ramp_fine) v(ramp_reset) v(busy) v(sel_gnd)
+ v(xchannel.vn1) v(xchannel.vp3)

.option trtol=1 klu

.control
* The truncation error tolerance is tightened from its default of 7. With the
* default, the kit flops' hand-over at a clock edge was solved wrongly in some
* steps, and the ramp reset came out 44 to 74 periods after start depending on
* the step limit; with trtol=1 steps of 2 ns, 10 ns and 50 ns agree with the
* RTL (design notes). KLU and the default solver then give the same figure,
* and KLU took about 20 minutes instead of 38. Steps of at most 50 ns gave the
* same 65 periods and a figure within 0.01 uA of 10 ns on the sequencer before
* clock gating.
tran 10n 7.6u 0 50n

* reference up and the conversion running in fine mode
meas tran fine_on find v(ramp_fine) at=7.5u
meas tran busy_level find v(busy) at=7.5u
meas tran release_at when v(ramp_reset)=0.9 fall=1 from=1u
meas tran vn1_level find v(xchannel.vn1) at=7.5u
meas tran vp3_level find v(xchannel.vp3) at=7.5u
* ramp reset released 65 periods after the sampling edge, as in the RTL: one
* period of gap and 64 of reset
let release_us = (release_at - 1.05u) * 1e6
print release_us
if (fine_on lt 1.5) | (busy_level lt 1.5) | (vn1_level lt 0.3) | (vp3_level lt 0.2)
  echo "conversion not running in fine mode with the reference up, no figure is printed"
  quit 1
end
if (release_us lt 3.24) | (release_us gt 3.27)
  echo "ramp reset not released 65 periods after start, no figure is printed"
  quit 1
end

* 130 whole clock periods from the sampling edge: the ground reading's gap,
* its 64 reset periods and 65 periods of its ramp (D0 is about 120 counts at
* tt). Reset and ramp periods draw alike: the counter runs in both, and the
* fine leg's current reaches vss through the reset switch or the capacitor.
meas tran supply_current avg i(vsupply) from=1.05u to=7.55u
meas tran logic_current avg i(vprobe_logic) from=1.05u to=7.55u
let supply_ua = -supply_current * 1e6
let sequencer_ua = logic_current * 1e6
let channel_ua = supply_ua - sequencer_ua
print supply_ua sequencer_ua channel_ua
.endc

.end
