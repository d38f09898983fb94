* zapthermo_core: Oguey resistorless reference with cascoded mirrors and sensing branches

.subckt zapthermo_core vdd vss vn1 vp3 vbp vbpc ibias

* start-up
* The pull-up gate sits on the gate line, so it is fully on only while the
* reference is at zero current and falls to subthreshold once it is up.
xstart_pull vdd gate_line kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense kick gate_line vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both gate lines are pulled down, because the cascodes stay off while vbpc is at vdd.
xstart_mirror vbp kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cascode vbpc kick vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak-inversion pair, unit side
* gm/ID 22 at 1 uA, L 4 (nfet_01v8 tt table)
xpair_unit pair_gate pair_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* weak-inversion pair, ratio-8 side
* gm/ID 24 at 120 nA per unit, L 4 (nfet_01v8 tt table)
xpair_1 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_2 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_3 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_4 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_5 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_6 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_7 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_8 input_low pair_gate triode vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* triode device, about 70 mV across it
* W 4.6 L 40, as two L 20 units in series with a common gate (the kit bins end at L 20). This is the
* W/L of a W 2.3 L 20 device at four times its area: the gate and triode devices gave 60 % of the core's
* flicker noise at Vp3, which the D0 subtraction does not remove.
xtriode_1 triode gate_line triode_low vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=20 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xtriode_2 triode_low gate_line vss vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=20 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* gate device, saturated
* gm/ID 4, L 20, below the table's gm/ID 5 row (nfet_01v8_lvt tt table)
* W 1.54 L 40 as two L 20 units in series: the W/L of W 0.77 L 20 at four times its area, for flicker noise.
xgate_1 gate_line gate_line gate_low vss sky130_fd_pr__nfet_01v8_lvt w=1.54 l=20 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66
xgate_2 gate_low gate_line vss vss sky130_fd_pr__nfet_01v8_lvt w=1.54 l=20 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66

* NMOS cascodes on the gate line
* gm/ID 17, L 4 (nfet_01v8_lvt tt table)
xinput_cascode vbp gate_line input_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_cascode vbpc gate_line bias_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate line
* gm/ID 22, L 4 (nfet_01v8 tt table), a copy of the unit side
xbias_sink bias_low pair_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 4, L 4 (pfet_01v8_lvt tt table)
* Kept narrow to hold the mirror VSD at about 0.34 V, which the supply rejection needs.
xbias_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* mirror input
* gm/ID 11, L 4, cascodes gm/ID 15, L 2 (pfet_01v8_lvt tt table)
xmirror_input input_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_input vbp vbpc input_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror outputs
xmirror_unit unit_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_unit pair_gate vbpc unit_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_gate gate_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_gate gate_line vbpc gate_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_vn1 vn1_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_vn1 vn1 vbpc vn1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_replica replica_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_replica replica_gate vbpc replica_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_ibias ibias_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_ibias ibias vbpc ibias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vn1 diode
* gm/ID 22, L 4 (nfet_01v8_lvt tt table)
xvn1 vn1 vn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Vp3 divider, one top unit over five bottom units (alpha 5/6)
* The kit bins end at L 20, so the long device is five units in series,
* which is the same device for a common gate and keeps each unit's own mismatch.
* top unit gm/ID 8, L 20 (nfet_01v8_lvt tt table), with the units below it in triode
xdivider_top replica_gate replica_gate vp3 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdivider_1 vp3 replica_gate divider_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdivider_2 divider_1 replica_gate divider_2 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdivider_3 divider_2 replica_gate divider_3 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdivider_4 divider_3 replica_gate divider_4 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdivider_5 divider_4 replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=20 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38

* estimated wire load
cwire_vbp vbp vss 30f
cwire_vbpc vbpc vss 30f

.ends zapthermo_core
