* layout netlist reader: a width that is not a number

.subckt small vdd vss out bias
xunit out bias vss vss sky130_fd_pr__nfet_01v8 w=1b0 l=4 nf=1
.ends small
