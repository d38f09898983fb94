* zapthermo_ramp: 1x and 1/8 cascoded PMOS legs steered onto a MIM ramp capacitor

.subckt zapthermo_ramp vdd vss vbp vbpc fast fine reset ramp

* fast leg, a copy of the core's mirror unit
* gm/ID 11, L 8, cascode L 2 (pfet_01v8_lvt tt table)
xfast_mirror fast_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfast_cascode fast_leg vbpc fast_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fine leg, one eighth of the unit's W/L
* gm/ID 12, L 32, read from the L 8 row at four times the density (pfet_01v8_lvt tt table)
* The leg carries about an eighth more than one eighth of the unit, so a fine conversion at ss and -20 C
* stays within 170 us. Its mirror has four times the gate area of the earlier W 4.5 L 16 at the same W/L,
* for less flicker noise of its own. The kit's pfet_01v8_lvt bins end at L 20, so L 32 is two L 16
* devices in series.
xfine_mirror_1 fine_upper vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xfine_mirror_2 fine_mid vbp fine_upper vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58
xfine_cascode fine_leg vbpc fine_mid vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=16 ad=2.61 as=2.61 pd=18.58 ps=18.58

* steering gates
xfast_on fast vss vss vdd vdd fast_gate sky130_fd_sc_hd__buf_1
xfast_off fast vss vss vdd vdd fast_dump sky130_fd_sc_hd__inv_1
xfine_on fine vss vss vdd vdd fine_gate sky130_fd_sc_hd__buf_1
xfine_off fine vss vss vdd vdd fine_dump sky130_fd_sc_hd__inv_1
xreset_drive reset vss vss vdd vdd reset_gate sky130_fd_sc_hd__buf_1

* steering switches
* The switches onto the ramp are lvt so that they still pass 1 uA with the ramp at 0.75 V at ss, and L 0.5
* keeps the off leg's leakage out of the fine ramp at ff.
xfast_steer fast_leg fast_gate ramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfast_sink fast_leg fast_dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine_steer fine_leg fine_gate ramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfine_sink fine_leg fine_dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset switch
xreset ramp reset_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp capacitor, 10 x 30 um x 30 um
xcap1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap8 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap9 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends zapthermo_ramp
