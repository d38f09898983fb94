* small core for the netlist readers
.subckt zapthermo_core vdd vss vn1 vp3 vbp vbpc ibias pd
xmirror_unit unit_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_unit vn1 vbpc unit_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvn1 vn1 vn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_vbp vbp vss 30f
.ends zapthermo_core
