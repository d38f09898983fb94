* layout netlist reader: two cells, one continuation line

.subckt other a b
xother a b b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other

.subckt small vdd vss out bias
* pair
xunit out bias vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.6 ps=320.6
xload out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8
+ l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdivider out bias mid vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=20 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends small
