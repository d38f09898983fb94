* zapthermo_core: Oguey resistorless reference with cascoded mirrors and sensing branches

.subckt zapthermo_core vdd vss vn1 vp3 vbp vbpc ibias pd

* start-up
* The kick node is pulled up while the gate line is low and pulled down only once both the gate line and
* the pair's gate are up. The pair's gate is the slowest node, and a start-up that watched the gate line
* alone let go while the pair was still nearly off.
* lvt pull-up, so the kick already works while vdd ramps through 0.5 V
xstart_pull kick gate_line pull_supply vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pull-up's own switch, open in power-down, where the gate line is held low and the pull-up is on.
* Standard-Vt and L 1 for a leakage of picoamperes, and still far stronger than the L 20 pull-up.
xstart_enable pull_supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense kick gate_line sense_low vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pair sense_low pair_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Both gate lines are pulled down, because the cascodes stay off while vbpc is at vdd.
* Standard-Vt, so their leakage into the mirror stays negligible with kick at its resting level.
xstart_mirror vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cascode vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* With pd high the mirror and cascode gate lines go to vdd, the pair's gate and the gate line to vss, and
* the kick node is held low, so every branch is off and no path from vdd to vss is left.
* The switches only hold nodes, so they are small. Standard-Vt at L 1 keeps their leakage at picoamperes
* (nfet_01v8 and pfet_01v8 ff tables at VGS 0), which the reference sees while running.
xpd_invert_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_invert_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_mirror vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_cascode vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pair pair_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_gate gate_line pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_kick kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* weak-inversion pair, unit side
* gm/ID 24.3 against a peak of 26.5 at 10.3 nA/um, L 2, so an inversion coefficient of 0.09 (nfet_01v8 tt table)
* L 2 rather than L 4 at the same W/L: the pair's gate carries a quarter of the capacitance, and the
* reference settles in 5 us instead of 20 us after the supply ramp.
xpair_unit pair_gate pair_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* weak-inversion pair, ratio-8 side
* eight copies of the unit at one eighth of its current, gm/ID 26 (nfet_01v8 tt table)
xpair_1 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_2 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_3 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_4 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_5 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_6 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_7 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xpair_8 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* strong-inversion unit: two nfet_01v8_lvt W 5.6 L 20 in series, W 5.6 L 40 in all (224 um2)
* The gate, triode and divider devices are all built from this one unit, so they share one model bin and
* one mobility law, and the Oguey ratio H = 3 and alpha = 6/7 are unit counts. It has four times the area
* of the former W 2.8 L 20 unit at the same W/L, for a quarter of the flicker noise power. The kit's lvt
* bins end at L 20.2, so the unit is two devices in series on one diffusion.

* triode device, one unit, about 64 mV across it at 27 C
xtriode_a triode gate_line triode_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xtriode_b triode_mid gate_line vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* gate device, three units in series, saturated
* gm/ID 5 at 0.93 uA/um scaled to one L 20 device (nfet_01v8_lvt tt table, L 20 row)
xgate_1_a gate_line gate_line gate_1_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xgate_1_b gate_1_mid gate_line gate_2 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xgate_2_a gate_2 gate_line gate_2_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xgate_2_b gate_2_mid gate_line gate_3 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xgate_3_a gate_3 gate_line gate_3_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xgate_3_b gate_3_mid gate_line vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* NMOS cascodes on the gate line
* gm/ID 17, L 4 (nfet_01v8_lvt tt table)
xinput_cascode vbp gate_line input_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_cascode vbpc gate_line bias_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate line
* a copy of the pair's unit side, so its drain sits near the unit's
xbias_sink bias_low pair_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* gm/ID 4, L 4 (pfet_01v8_lvt tt table)
* Kept narrow to hold the mirror VSD at about 0.34 V, which the supply rejection needs.
xbias_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* mirror input
* unit W 16 L 8, gm/ID 11 at 59 nA/um, cascodes gm/ID 15, L 2 (pfet_01v8_lvt tt table)
* Four times the area of W 8 L 4 at the same W/L, for a quarter of the mirror's flicker noise power.
xmirror_input input_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_input vbp vbpc input_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror outputs
xmirror_unit unit_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_unit pair_gate vbpc unit_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_gate gate_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_gate gate_line vbpc gate_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_vn1 vn1_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_vn1 vn1 vbpc vn1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_replica replica_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_replica replica_gate vbpc replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ibias ibias_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcascode_ibias ibias vbpc ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vn1 diode
* gm/ID 24 at 27 nA/um, L 4 (nfet_01v8_lvt tt table)
* W 32 rather than 16 for a slope of -0.71 mV/K, which the quantization of the trim needs.
xvn1 vn1 vn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Vp3 divider, one unit on top of six in series (alpha 6/7)
* Its top unit is saturated and the six below are in triode. Vp3/V4 is set by unit counts alone:
* sqrt(7/3) (1 - sqrt(1/7)) / (1 - sqrt(2/3)), 5.2 in simulation.
xdivider_top_a replica_gate replica_gate divider_top_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_top_b divider_top_mid replica_gate vp3 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_1_a vp3 replica_gate divider_1_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_1_b divider_1_mid replica_gate divider_1 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_2_a divider_1 replica_gate divider_2_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_2_b divider_2_mid replica_gate divider_2 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_3_a divider_2 replica_gate divider_3_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_3_b divider_3_mid replica_gate divider_3 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_4_a divider_3 replica_gate divider_4_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_4_b divider_4_mid replica_gate divider_4 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_5_a divider_4 replica_gate divider_5_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_5_b divider_5_mid replica_gate divider_5 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_6_a divider_5 replica_gate divider_6_mid vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xdivider_6_b divider_6_mid replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

.ends zapthermo_core
