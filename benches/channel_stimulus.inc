* zapthermo channel stimulus: supply, clock, pin drivers and the sequencer in d_cosim
* A deck that includes this file adds start_src, mode_src, the sequencer model
* and the channel on these nets.
* The average pins (N = 1) and pd are held low through 1 MOhm; a deck that
* averages or powers down drives average0_src, average1_src or pd_src itself.
* The sequencer's power_down output is on the net power_down.

* supply ramp through the source impedance
* The bench drivers get their own supply, so i(vsupply) is the channel alone.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5
csupply vdd 0 10p
vdrive drive_supply 0 pwl(0 0 10u {vdd})
rdrive drive_supply vdrive 0.5

* 20 MHz clock, straight into the sequencer's bridge
* Nothing analog sees clk here. A kit buffer on it set the time step at every
* edge and took 45 % of a fast conversion's run time, for the same codes.
vclock clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)

* reset, start, mode, average and pd pins
vreset reset_src 0 pwl(0 0 12u 0 12.002u {vdd})
rreset reset_src reset_pad 1k
xreset reset_pad 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_1
rstart start_src start_pad 1k
xstart start_pad 0 0 vdrive vdrive start_pin sky130_fd_sc_hd__buf_1
rmode mode_src mode_pad 1k
xmode mode_pad 0 0 vdrive vdrive mode_pin sky130_fd_sc_hd__buf_1
raverage0_hold average0_src 0 1meg
raverage1_hold average1_src 0 1meg
raverage0 average0_src average0_pad 1k
raverage1 average1_src average1_pad 1k
xaverage0 average0_pad 0 0 vdrive vdrive average0_pin sky130_fd_sc_hd__buf_1
xaverage1 average1_pad 0 0 vdrive vdrive average1_pin sky130_fd_sc_hd__buf_1
rpd_hold pd_src 0 1meg
rpd pd_src pd_pad 1k
xpd pd_pad 0 0 vdrive vdrive pd_pin sky130_fd_sc_hd__buf_1

* a kit cell input as the load of cmp
xcmp_load cmp 0 0 vdrive vdrive cmp_load sky130_fd_sc_hd__buf_1

* sequencer in d_cosim, bit order as in its wrapper
.model to_digital adc_bridge(in_low=0.7 in_high=1.0 rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)

ainputs [clk rst_n start_pin mode_pin cmp] [q_clk q_rst_n q_start q_mode q_cmp] to_digital
aaverage [average0_pin average1_pin pd_pin] [q_average0 q_average1 q_pd] to_digital
asequencer [q_pd q_average1 q_average0 q_cmp q_mode q_start q_rst_n q_clk]
+ [q_power_down q_dp_17 q_dp_16 q_dp_15 q_dp_14 q_dp_13 q_dp_12
+  q_dp_11 q_dp_10 q_dp_9 q_dp_8 q_dp_7 q_dp_6 q_dp_5 q_dp_4 q_dp_3 q_dp_2 q_dp_1 q_dp_0
+  q_dn_17 q_dn_16 q_dn_15 q_dn_14 q_dn_13 q_dn_12
+  q_dn_11 q_dn_10 q_dn_9 q_dn_8 q_dn_7 q_dn_6 q_dn_5 q_dn_4 q_dn_3 q_dn_2 q_dn_1 q_dn_0
+  q_d0_17 q_d0_16 q_d0_15 q_d0_14 q_d0_13 q_d0_12
+  q_d0_11 q_d0_10 q_d0_9 q_d0_8 q_d0_7 q_d0_6 q_d0_5 q_d0_4 q_d0_3 q_d0_2 q_d0_1 q_d0_0
+  q_overflow q_done q_busy q_ramp_fine q_ramp_fast q_ramp_reset q_sel_vp3 q_sel_vn1 q_sel_gnd]
+ null sequencer

* control lines into the channel through kit buffers
acontrol [q_sel_gnd q_sel_vn1 q_sel_vp3 q_ramp_reset q_ramp_fast q_ramp_fine]
+ [sel_gnd_src sel_vn1_src sel_vp3_src ramp_reset_src ramp_fast_src ramp_fine_src] to_analog
rsel_gnd sel_gnd_src sel_gnd_pad 100
rsel_vn1 sel_vn1_src sel_vn1_pad 100
rsel_vp3 sel_vp3_src sel_vp3_pad 100
rramp_reset ramp_reset_src ramp_reset_pad 100
rramp_fast ramp_fast_src ramp_fast_pad 100
rramp_fine ramp_fine_src ramp_fine_pad 100
xsel_gnd sel_gnd_pad 0 0 vdrive vdrive sel_gnd sky130_fd_sc_hd__buf_1
xsel_vn1 sel_vn1_pad 0 0 vdrive vdrive sel_vn1 sky130_fd_sc_hd__buf_1
xsel_vp3 sel_vp3_pad 0 0 vdrive vdrive sel_vp3 sky130_fd_sc_hd__buf_1
xramp_reset ramp_reset_pad 0 0 vdrive vdrive ramp_reset sky130_fd_sc_hd__buf_1
xramp_fast ramp_fast_pad 0 0 vdrive vdrive ramp_fast sky130_fd_sc_hd__buf_1
xramp_fine ramp_fine_pad 0 0 vdrive vdrive ramp_fine sky130_fd_sc_hd__buf_1

* power-down line, driven like the controls
apower_down [q_power_down] [power_down_src] to_analog
rpower_down power_down_src power_down_pad 100
xpower_down power_down_pad 0 0 vdrive vdrive power_down sky130_fd_sc_hd__buf_1

* status and codes, read back in the deck's control block
astatus [q_busy q_done q_overflow] [busy done overflow] to_analog
acode_d0 [q_d0_0 q_d0_1 q_d0_2 q_d0_3 q_d0_4 q_d0_5 q_d0_6 q_d0_7 q_d0_8 q_d0_9 q_d0_10 q_d0_11]
+ [code_d0_0 code_d0_1 code_d0_2 code_d0_3 code_d0_4 code_d0_5 code_d0_6 code_d0_7 code_d0_8 code_d0_9 code_d0_10 code_d0_11] to_analog
acode_dn [q_dn_0 q_dn_1 q_dn_2 q_dn_3 q_dn_4 q_dn_5 q_dn_6 q_dn_7 q_dn_8 q_dn_9 q_dn_10 q_dn_11]
+ [code_dn_0 code_dn_1 code_dn_2 code_dn_3 code_dn_4 code_dn_5 code_dn_6 code_dn_7 code_dn_8 code_dn_9 code_dn_10 code_dn_11] to_analog
acode_dp [q_dp_0 q_dp_1 q_dp_2 q_dp_3 q_dp_4 q_dp_5 q_dp_6 q_dp_7 q_dp_8 q_dp_9 q_dp_10 q_dp_11]
+ [code_dp_0 code_dp_1 code_dp_2 code_dp_3 code_dp_4 code_dp_5 code_dp_6 code_dp_7 code_dp_8 code_dp_9 code_dp_10 code_dp_11] to_analog
acode_d0_high [q_d0_12 q_d0_13 q_d0_14 q_d0_15 q_d0_16 q_d0_17]
+ [code_d0_12 code_d0_13 code_d0_14 code_d0_15 code_d0_16 code_d0_17] to_analog
acode_dn_high [q_dn_12 q_dn_13 q_dn_14 q_dn_15 q_dn_16 q_dn_17]
+ [code_dn_12 code_dn_13 code_dn_14 code_dn_15 code_dn_16 code_dn_17] to_analog
acode_dp_high [q_dp_12 q_dp_13 q_dp_14 q_dp_15 q_dp_16 q_dp_17]
+ [code_dp_12 code_dp_13 code_dp_14 code_dp_15 code_dp_16 code_dp_17] to_analog
