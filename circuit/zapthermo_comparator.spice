* zapthermo_comparator: folded two-stage comparator with a pfet_01v8_lvt input pair

.subckt zapthermo_comparator vdd vss ibias ramp vin cmp pd

* bias diode for the core's current
* gm/ID 16, L 16 (nfet_01v8 tt table, L 8 row at twice the density), 0.5 uA per unit
xbias_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS bias line
xpbias_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 12, L 4 (pfet_01v8 tt table), 0.5 uA per unit
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate line
xcascode_source cascode_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 10, L 8 (nfet_01v8 tt table)
* Sized against the cascodes so that the folding nodes sit near 0.13 V. At ff with the input at ground the
* pair is close to its saturation edge, and the trip offset of the ground reading moved by 0.5 mV with the
* folding nodes at 0.16 V.
xcascode_diode cascode_gate cascode_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 1 uA
xtail_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* gm/ID 11, L 8 (pfet_01v8_lvt tt table)
* The ramp side has five units against four, which sets the designed offset of about +20 mV. Wells are tied
* to the common source, because a well on vdd changes the slope factor with the input level and with it the
* offset.
xvin_1 fold_vin vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_2 fold_vin vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_3 fold_vin vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_4 fold_vin vin tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_1 fold_ramp ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_2 fold_ramp ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_3 fold_ramp ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_4 fold_ramp ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xramp_5 fold_ramp ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sinks, 1 uA each
xsink_vin_1 fold_vin ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_vin_2 fold_vin ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_ramp_1 fold_ramp ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink_ramp_2 fold_ramp ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes
* gm/ID 22, L 1 (nfet_01v8 tt table)
xcascode_vin mirror cascode_gate fold_vin vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_ramp first cascode_gate fold_ramp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* gm/ID 5, L 16 (pfet_01v8_lvt tt table, L 8 row at twice the density)
* Long and strongly inverted, because the load's mismatch is referred to the input by its gm.
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 1 uA
xsecond_1 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_2 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_sink_1 second ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsecond_sink_2 second ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output buffer
xoutput second vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

* power-down
* The core's current is gone in power-down and ibias only floats low, so the second stage would settle
* wherever leakage puts it (high at ff and 85 C). Each node that sets the output is driven to a rail.
* pd_n for the PMOS switch
xpd_invert pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1

* ibias to vss, so every sink, the tail (through pbias) and the cascode gate line stay off.
* W 0.42 L 1, long to keep its off leakage out of the 1 uA bias at ff and 85 C.
xpd_bias ibias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first to vdd turns the second-stage PMOS off. Minimum size, so it adds under 1 fF to first.
xpd_first first pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second to vss holds the buffer's input at a rail, so it draws no crossbar current and cmp is low.
* Minimum size, for the same reason as on first.
xpd_second second pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends zapthermo_comparator
